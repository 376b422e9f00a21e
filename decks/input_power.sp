{% if this.load %}
let toggle_load = {{ this.load }}
{% else %}
let toggle_load = loads[0]
{% endif %}
{% for block in this.blocks %}

* TOGGLE {{ block.toggle }} {{ block.pin }}{% if block.when %} when {{ block.when }}{% endif %}

{% for pin, level in block.levels %}
alterparam start_{{ pin }}={{ level[0] }}
alterparam end_{{ pin }}={{ level[1] }}
{% endfor %}
{% for slew, step in block.slews %}
alterparam slew={{ slew }}
let load = toggle_load
let factor = 1
let settled = 0
* Both windows double together until both edges settle, at most {{ this.doublings }} times. The reader
* judges the last run again, so an edge that never settled still fails its cell.
while settled = 0
  * A toggle inside a transistor stack leaves a floating node whose junction current decays over tens of
  * nanoseconds, while the peak of a slow toggle is below a microampere. The first window therefore holds
  * the settling time of max_capacitance, whatever the load.
  let ramp = {{ slew }} / {{ ramp_share }}
  let settle = factor * (ramp + {{ this.settle_base }} + {{ this.settle_at_max }}) - ramp
  * Each stretch after a ramp lasts a whole number of maximum steps. In a quiet stretch ngspice 45 steps
  * at half a step past each breakpoint, and one that ends a half step off its next breakpoint stops
  * there with 'Timestep too small'.
  let tail = {{ step }} * ceil(settle / {{ step }})
  let half = ramp + tail
  let tstart_rise = {{ delay_start }}
  let tstart_fall = {{ delay_start }} + half
  let tend_rise = tstart_fall - {{ this.end_guard }}
  let tstop = tstart_fall + half
  let tend_fall = tstop - {{ this.end_guard }}
  alterparam half = $&half
  reset
  alter cload = load
  tran {{ step }} $&tstop 0 {{ step }}
  let isupply = -(i(vvpwr) + i(vvpb))
  let isupplyabs = abs(isupply)
{% for edge in ("rise", "fall") %}
  meas tran qsupply_{{ edge }} integ isupply from=$&tstart_{{ edge }} to=$&tend_{{ edge }}
  meas tran vend_{{ edge }} find v({{ output }}) at=$&tend_{{ edge }}
  meas tran ipeak_{{ edge }} max isupplyabs from=$&tstart_{{ edge }} to=$&tend_{{ edge }}
  meas tran iend_{{ edge }} find isupply at=$&tend_{{ edge }}
{% endfor %}
  let settled_rise = (tend_rise gt tstart_rise + {{ slew }} / {{ ramp_share }}) & (abs(vend_rise - {{ block.rail }}) le {{ this.rail_band }}) & (abs(iend_rise) le {{ this.current_share }} * ipeak_rise)
  let settled_fall = (tend_fall gt tstart_fall + {{ slew }} / {{ ramp_share }}) & (abs(vend_fall - {{ block.rail }}) le {{ this.rail_band }}) & (abs(iend_fall) le {{ this.current_share }} * ipeak_fall)
  let settled = settled_rise & settled_fall
  if settled = 0
    if factor ge {{ 2 ** this.doublings }}
      let settled = 1
    else
      let factor = 2 * factor
      destroy all
    end
  end
end
echo POINT {{ block.group }}:{{ slew }}
print qsupply_rise vend_rise ipeak_rise iend_rise tstart_rise tend_rise qsupply_fall vend_fall ipeak_fall iend_fall tstart_fall tend_fall load factor
echo END
destroy all
{% endfor %}
{% endfor %}
* The benches after this one take their return edge beyond their stop time
alterparam half=1
