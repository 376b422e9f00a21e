* arc transients of {{ cell }} in {{ library }} at {{ corner }}
{% include "_bench.sp" %}
.param slew={{ first_slew }} load={{ first_load }}
.param ramp={slew/{{ ramp_share }}}
{% for pin in inputs %}
.param start_{{ pin }}=0 end_{{ pin }}=0
v{{ pin }} {{ pin }} 0 pwl(0 {start_{{ pin }}} {{ '{' }}{{ delay_start }}{{ '}' }} {start_{{ pin }}} {{ '{' }}{{ delay_start }}+ramp{{ '}' }} {end_{{ pin }}})
{% endfor %}
cload {{ output }} 0 {load}
.option {{ options }}

.control
set num_threads=1
save v({{ related_pins | join(') v(') }}) v({{ output }}) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
{% for block in blocks %}

* ARC {{ block.arc }} {{ block.related }} {{ block.input_edge }} to {{ output }} {{ block.output_edge }}{% if block.when %} when {{ block.when }}{% endif %}

{% for pin, level in block.levels %}
alterparam start_{{ pin }}={{ level[0] }}
alterparam end_{{ pin }}={{ level[1] }}
{% endfor %}
{% for slew, step in block.slews %}
foreach load {{ block.loads | join(' ') }}
  alterparam slew={{ slew }}
  alterparam load=$load
  let window = {{ block.window_factor }} * ({{ slew }} / {{ ramp_share }} + {{ settle_base }} + {{ settle_per_farad }} * $load)
  let tstop = {{ delay_start }} + window
  let tend = tstop - {{ end_guard }}
  reset
  tran {{ step }} $&tstop 0 {{ step }}
  let isupply = -(i(vvpwr) + i(vvpb))
  let iground = i(vvgnd) + i(vvnb)
  let isupplyabs = abs(isupply)
  meas tran delay trig v({{ block.related }}) val={{ vmid }} {{ block.input_edge }}=1 targ v({{ output }}) val={{ vmid }} {{ block.output_edge }}=1
  meas tran transition trig v({{ output }}) val={{ block.transition_from }} {{ block.output_edge }}=1 targ v({{ output }}) val={{ block.transition_to }} {{ block.output_edge }}=1
  meas tran qsupply integ isupply from={{ delay_start }} to=$&tend
  meas tran qground integ iground from={{ delay_start }} to=$&tend
  meas tran vstart find v({{ output }}) at={{ delay_start }}
  meas tran vend find v({{ output }}) at=$&tend
  meas tran ipeak max isupplyabs from={{ delay_start }} to=$&tend
  meas tran iend find isupply at=$&tend
  echo POINT {{ block.arc }}:{{ slew }}:$load
  print delay transition qsupply qground vstart vend ipeak iend tend
  echo END
  destroy all
end
{% endfor %}
{% endfor %}
quit
.endc
.end
