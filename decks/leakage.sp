* leakage of {{ cell }} in {{ library }} at {{ corner }}
{% include "_bench.sp" %}
{% for pin in inputs %}
.param level_{{ pin }}=0
v{{ pin }} {{ pin }} 0 {level_{{ pin }}}
{% endfor %}
.option {{ options }}

.control
set num_threads=1
{% for state in states %}

* STATE {{ state.index }}{% if state.when %} {{ state.when }}{% endif %}

{% for pin, level in state.levels %}
alterparam level_{{ pin }}={{ level }}
{% endfor %}
{% for gmin in gmins %}
reset
option gmin={{ gmin }} abstol={{ gmin }}
op
let power = -({{ vdd }} * i(vvpwr) + {{ vdd }} * i(vvpb){% for pin, level in state.levels %} + {{ level }} * i(v{{ pin }}){% endfor %})
echo POINT {{ state.index }}:{{ gmin }}
print power
echo END
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
