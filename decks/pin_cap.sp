* pin capacitance of {{ cell }} in {{ library }} at {{ corner }}
{% include "_bench.sp" %}
.param ramp={{ ramp }}
{% for pin in inputs %}
.param start_{{ pin }}=0 end_{{ pin }}=0
v{{ pin }} {{ pin }} 0 pwl(0 {start_{{ pin }}} {{ '{' }}{{ delay_start }}{{ '}' }} {start_{{ pin }}} {{ '{' }}{{ delay_start }}+ramp{{ '}' }} {end_{{ pin }}})
{% endfor %}
.option {{ options }}

.control
set num_threads=1
{% for case in cases %}

* CASE {{ case.index }} {{ case.pin }} {{ case.edge }}{% if case.when %} when {{ case.when }}{% endif %}

{% for pin, level in case.levels %}
alterparam start_{{ pin }}={{ level[0] }}
alterparam end_{{ pin }}={{ level[1] }}
{% endfor %}
reset
tran {{ step }} {{ stop }} 0 {{ step }}
let iin = -i(v{{ case.pin }})
meas tran qin integ iin from={{ delay_start }} to={{ integrate_to }}
echo POINT {{ case.index }}
print qin
echo END
destroy all
{% endfor %}
quit
.endc
.end
