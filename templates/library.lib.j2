{% macro lookup(kind, data, margin) %}
{{ margin }}{{ kind }} ("{{ data.template.name }}") {
{{ margin }}    index_1 ("{{ data.index_1 }}");
{{ margin }}    index_2 ("{{ data.index_2 }}");
{% for row in data.rows %}
{{ margin }}    {{ "values (" if loop.first else "        " }}"{{ row }}"{{ ");" if loop.last else ", \\" }}
{% endfor %}
{{ margin }}}
{% endmacro %}
{% macro line(kind, data, margin) %}
{{ margin }}{{ kind }} ("{{ data.template.name }}") {
{{ margin }}    index_1 ("{{ data.index_1 }}");
{{ margin }}    values ("{{ data.row }}");
{{ margin }}}
{% endmacro %}
/*
{% for line in comment %}
 * {{ line }}
{% endfor %}
 */
library ("{{ name }}") {
    technology ("{{ technology }}");
    delay_model : "table_lookup";
{% for unit, value in units %}
    {{ unit }} : "{{ value }}";
{% endfor %}
    capacitive_load_unit ({{ capacitive_load_unit[0] }}, "{{ capacitive_load_unit[1] }}");
{% for threshold, value in thresholds %}
    {{ threshold }} : {{ value }};
{% endfor %}
    slew_derate_from_library : {{ slew_derate_from_library }};
    default_max_transition : {{ default_max_transition }};
    nom_process : {{ nom_process }};
    nom_voltage : {{ nom_voltage }};
    nom_temperature : {{ nom_temperature }};
    operating_conditions ("{{ condition }}") {
        process : {{ nom_process }};
        voltage : {{ nom_voltage }};
        temperature : {{ nom_temperature }};
    }
    default_operating_conditions : "{{ condition }}";
{% for rail, value in voltage_maps %}
    voltage_map ("{{ rail }}", {{ value }});
{% endfor %}
    define_group (short_circuit_power, internal_power);
{% for group in template_groups %}
    {{ group | indent(4) }}
{% endfor %}
    {{ driver_waveform | indent(4) }}

    cell ("{{ cell.name }}") {
{% if cell.area is not none %}
        area : {{ cell.area }};
{% endif %}
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
{% for when, value in cell.leakages %}
        leakage_power () {
            when : "{{ when }}";
            value : {{ value }};
        }
{% endfor %}
        cell_leakage_power : {{ cell.cell_leakage_power }};
{% for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise_capacitance }};
            fall_capacitance : {{ pin.fall_capacitance }};
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% for power in pin.powers %}
            internal_power () {
                when : "{{ power.when }}";
{% for kind, data in power.tables %}
{{ line(kind, data, "                ") }}
{%- endfor %}
            }
{% endfor %}
        }
{% endfor %}
{% for pin in cell.outputs %}
        pin ("{{ pin.name }}") {
            direction : "output";
            function : "{{ pin.function }}";
            max_capacitance : {{ pin.max_capacitance }};
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% for timing in pin.timings %}
            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : "{{ timing.sense }}";
                timing_type : "combinational";
{% for kind, data in timing.tables %}
{{ lookup(kind, data, "                ") }}
{%- endfor %}
            }
{% endfor %}
{% for power in pin.powers %}
            internal_power () {
                related_pin : "{{ power.related_pin }}";
{% if power.when %}
                when : "{{ power.when }}";
{% endif %}
{% for kind, data in power.tables %}
{{ lookup(kind, data, "                ") }}
{%- endfor %}
                short_circuit_power () {
{% for kind, data in power.short_circuit %}
{{ lookup(kind, data, "                    ") }}
{%- endfor %}
                }
            }
{% endfor %}
        }
{% endfor %}
    }
}
