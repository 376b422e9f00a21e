{% if this.max_capacitance %}
let maxcap = {{ this.max_capacitance }}
{% endif %}
let settle_per_farad = {{ this.settle_at_max }} / maxcap
{% for block in this.blocks %}

* ARC {{ block.arc }} {{ block.related }} {{ block.input_edge }} to {{ output }} {{ block.output_edge }}{% if block.when %} when {{ block.when }}{% endif %}

{% for pin, level in block.levels %}
alterparam start_{{ pin }}={{ level[0] }}
alterparam end_{{ pin }}={{ level[1] }}
{% endfor %}
{% if block.vector %}
let block_loads = {{ block.vector }}
{% else %}
compose block_loads values {{ block.loads | join(' ') }}
{% endif %}
{% for slew, step in block.slews %}
alterparam slew={{ slew }}
let index = 0
while index < length(block_loads)
  * ngspice cannot index a vector of one value, so a single load is read whole
  if length(block_loads) = 1
    let load = block_loads
  else
    let load = block_loads[index]
  end
  let factor = 1
  let maxstep = {{ step }}
  let reruns = 0
  let settled = 0
  * The window doubles until the point settles, at most {{ this.doublings }} times. The reader judges the
  * last run again, so a point that never settled still fails its cell.
  while settled = 0
    let ramp = {{ slew }} / {{ ramp_share }}
    let window = factor * (ramp + {{ this.settle_base }} + settle_per_farad * load)
    * The stretch after the ramp lasts a whole number of maximum steps. One that ends a small part of
    * a step past a whole number stops ngspice 45 with 'Timestep too small' (mux2i_2 at 1.5 ns, 4 ps).
    let tail = maxstep * ceil((window - ramp) / maxstep)
    let tstop = {{ delay_start }} + ramp + tail
    let tend = tstop - {{ this.end_guard }}
    reset
    alter cload = load
    tran $&maxstep $&tstop 0 $&maxstep
    let isupply = -(i(vvpwr) + i(vvpb))
    let iground = i(vvgnd) + i(vvnb)
    let isupplyabs = abs(isupply)
    meas tran delay trig v({{ block.related }}) val={{ this.vmid }} {{ block.input_edge }}=1 targ v({{ output }}) val={{ this.vmid }} {{ block.output_edge }}=1
    meas tran transition trig v({{ output }}) val={{ block.transition_from }} {{ block.output_edge }}=1 targ v({{ output }}) val={{ block.transition_to }} {{ block.output_edge }}=1
    meas tran qsupply integ isupply from={{ delay_start }} to=$&tend
    meas tran qground integ iground from={{ delay_start }} to=$&tend
    meas tran vstart find v({{ output }}) at={{ delay_start }}
    meas tran vend find v({{ output }}) at=$&tend
    meas tran ipeak max isupplyabs from={{ delay_start }} to=$&tend
    meas tran iend find isupply at=$&tend
{% for stage in block.stages %}
    let ipower_stage{{ stage.index }} = {{ stage.power }}
    let iground_stage{{ stage.index }} = {{ stage.ground }}
    let ishort_stage{{ stage.index }} = (ipower_stage{{ stage.index }} lt iground_stage{{ stage.index }}) * ipower_stage{{ stage.index }} + (ipower_stage{{ stage.index }} ge iground_stage{{ stage.index }}) * iground_stage{{ stage.index }}
    let icrowbar_stage{{ stage.index }} = ishort_stage{{ stage.index }} * (ishort_stage{{ stage.index }} gt 0)
    meas tran qshort_stage{{ stage.index }} integ icrowbar_stage{{ stage.index }} from={{ delay_start }} to=$&tend
{% endfor %}
    let settled = (tend gt {{ delay_start }} + {{ slew }} / {{ ramp_share }}) & (abs(vend - {{ block.rail }}) le {{ this.rail_band }}) & (abs(iend) le {{ this.current_share }} * ipeak)
    if settled = 0
      if factor ge {{ 2 ** this.doublings }}
        let settled = 1
      else
        let factor = 2 * factor
        destroy all
      end
    else
      * STEP RULE
      * The output edge (transition / {{ ramp_share }}) must hold 1 / {{ this.step_share }} maximum steps. A finer
      * step measures a faster edge, so the rerun takes the asked step divided by {{ this.rerun_divisor }} and is
      * judged by its own edge. The reader fails a point still short after {{ this.step_reruns }} reruns.
      let asked = {{ this.step_share }} * transition / {{ ramp_share }}
      if maxstep > asked
        if reruns lt {{ this.step_reruns }}
          let maxstep = asked / {{ this.rerun_divisor }}
          let reruns = reruns + 1
          let settled = 0
          destroy all
        end
      end
    end
  end
  echo POINT {{ block.group }}:{{ slew }}:$&index
  print delay transition qsupply qground vstart vend ipeak iend tend load factor maxstep reruns{% for stage in block.stages %} qshort_stage{{ stage.index }}{% endfor %}

  echo END
  destroy all
  let index = index + 1
end
{% endfor %}
{% endfor %}
