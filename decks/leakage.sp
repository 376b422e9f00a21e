{% for state in this.states %}

* STATE {{ state.index }}{% if state.when %} {{ state.when }}{% endif %}

{% for pin, level in state.levels %}
alterparam start_{{ pin }}={{ level }}
alterparam end_{{ pin }}={{ level }}
{% endfor %}
{% for gmin in this.gmins %}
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
