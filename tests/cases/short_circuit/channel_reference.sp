* {{ cell }} channel current less gate-source current at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0
{% for edge in edges %}
v{{ edge.name }} in_{{ edge.name }} 0 pwl(0 {{ edge.start }} {{ delay_start }} {{ edge.start }} {{ ramp_end }} {{ edge.end }})
x{{ edge.name }} {{ edge.ports | join(' ') }} {{ cell }}
cload_{{ edge.name }} out_{{ edge.name }} 0 {{ load }}
{% endfor %}
.option {{ options }}

.control
set num_threads=1
set numdgt=12
save{% for edge in edges %} v(in_{{ edge.name }}) v(out_{{ edge.name }}){% for value in ("id", "vds", "csg", "cgso") %} @{{ edge.device }}[{{ value }}]{% endfor %}{% endfor %}

tran {{ step }} {{ stop }} 0 {{ step }}
let slope = {{ vdd }} / {{ ramp }} * (time ge {{ delay_start }}) * (time le {{ ramp_end }})
echo BENCH reference
* ngspice-45 gives the channel current [id] of the sky130 BSIM4 devices as a magnitude, also when the
* device conducts backwards during overshoot, so the direction comes from the sign of [vds].
* The input's gate-source current uses csg, the source charge's change with gate voltage, plus the overlap
* (cgso), both read from the device, since the model has no separate gate-source capacitor to probe.
* The positive part over the bench's window is the lobe between the zero crossings, plus the turned-off
* device's leakage after the ramp, which the bench's min(i_P, i_G) holds as well.
{% for edge in edges %}
let direction_{{ edge.name }} = (@{{ edge.device }}[vds] gt 0) - (@{{ edge.device }}[vds] lt 0)
let ichannel_{{ edge.name }} = @{{ edge.device }}[id] * direction_{{ edge.name }}
let igate_{{ edge.name }} = (abs(@{{ edge.device }}[csg]) + @{{ edge.device }}[cgso]) * slope
let isc_{{ edge.name }} = ichannel_{{ edge.name }} - igate_{{ edge.name }}
let iscpositive_{{ edge.name }} = isc_{{ edge.name }} * (isc_{{ edge.name }} gt 0)
meas tran qreference_{{ edge.name }} integ iscpositive_{{ edge.name }} from={{ delay_start }} to={{ edge.end_time }}
let qreference = qreference_{{ edge.name }}
echo POINT {{ edge.name }}
print qreference
echo END
{% endfor %}
quit
.endc
.end
