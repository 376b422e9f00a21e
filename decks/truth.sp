* DC truth table of {{ cell }} in {{ library }} at {{ corner }}
{% include "_bench.sp" %}
{% for pin in inputs %}
.param level_{{ pin }}=0
v{{ pin }} {{ pin }} 0 {level_{{ pin }}}
{% endfor %}
{% for pin in outputs %}
rload_{{ pin }} {{ pin }} 0 1t
{% endfor %}
.option {{ options }}

.control
set num_threads=1
{% for vector in vectors %}
{% for pin, level in vector.levels %}
alterparam level_{{ pin }}={{ level }}
{% endfor %}
reset
op
echo POINT {{ vector.index }}
{% for pin in outputs %}
let out_{{ pin }} = v({{ pin }})
print out_{{ pin }}
{% endfor %}
echo END
destroy all
{% endfor %}
quit
.endc
.end
