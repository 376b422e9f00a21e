alterparam slew={{ this.slew }}
{% for case in this.cases %}

* CASE {{ case.index }} {{ case.pin }} {{ case.edge }}{% if case.when %} when {{ case.when }}{% endif %}

{% for pin, level in case.levels %}
alterparam start_{{ pin }}={{ level[0] }}
alterparam end_{{ pin }}={{ level[1] }}
{% endfor %}
reset
alter cload = 0
tran {{ this.step }} {{ this.stop }} 0 {{ this.step }}
let iin = -i(v{{ case.pin }})
meas tran qin integ iin from={{ delay_start }} to={{ this.integrate_to }}
echo POINT {{ case.index }}
print qin
echo END
destroy all
{% endfor %}
