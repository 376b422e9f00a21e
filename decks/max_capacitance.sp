{% if this.bisection %}
{% for pin, level in this.static %}
alterparam start_{{ pin }}={{ level }}
alterparam end_{{ pin }}={{ level }}
{% endfor %}
alterparam start_{{ this.related }}={{ this.start }}
alterparam end_{{ this.related }}={{ this.end }}
alterparam slew={{ this.slew }}
let low = {{ this.low }}
let high = {{ this.low }}
let below = 0
let above = 0
let load = {{ this.low }}
let window = {{ this.settle_base }}
let iteration = 0
let phase = 0
let bisections = 0
let done = 0

* BRACKET THEN BISECTION
* The window grows with the slowest transition seen at the upper bound, which the transition at any
* smaller load cannot exceed.
while done = 0
  let half = window + 2 * {{ this.ramp }}
  let tstop = {{ delay_start }} + 2 * half
  alterparam half = $&half
  reset
  alter cload = load
  tran {{ this.step }} $&tstop 0 {{ this.step }}
  meas tran rising trig v({{ output }}) val={{ this.v_low }} rise=1 targ v({{ output }}) val={{ this.v_high }} rise=1
  meas tran falling trig v({{ output }}) val={{ this.v_high }} fall=1 targ v({{ output }}) val={{ this.v_low }} fall=1
  let slowest = rising
  if falling > rising
    let slowest = falling
  end
  echo POINT $&iteration
  print load rising falling
  echo END
  if phase = 0
    if slowest > {{ this.target }}
      let phase = 1
      let high = load
      let above = slowest
      let window = {{ this.settle_base }} + {{ this.settle_transitions }} * slowest
      let load = sqrt(low * high)
    else
      let low = load
      let below = slowest
      let load = load * {{ this.expansion_factor }}
      let window = {{ this.settle_base }} + {{ this.settle_transitions }} * {{ this.expansion_factor }} * slowest
      if iteration >= {{ this.expansions }}
        let done = 1
      end
    end
  else
    if slowest > {{ this.target }}
      let high = load
      let above = slowest
    else
      let low = load
      let below = slowest
    end
    let load = sqrt(low * high)
    let bisections = bisections + 1
    if bisections >= {{ this.steps }}
      let done = 1
    end
  end
  destroy all
  let iteration = iteration + 1
end
alterparam half=1
echo POINT result
print phase bisections low high below above
echo END

* LOAD GRID
* Loads rise geometrically from the least load to max_capacitance, which is the last one exactly.
let maxcap = low
let ratio = (maxcap / {{ this.least_load }})^(1 / {{ this.load_points - 1 }})
let loads = {{ this.least_load }} * ratio^vector({{ this.load_points }})
let loads[{{ this.load_points - 1 }}] = maxcap
{% else %}
let maxcap = {{ this.max_capacitance }}
compose loads values {{ this.loads | join(' ') }}
{% endif %}
* The centre of every load interval, where the refinement checks the table between grid points
if length(loads) = 2
  let centres = (loads[0] + loads[1]) / 2
else
  let centres = vector(length(loads) - 1)
  let index = 0
  while index < length(loads) - 1
    let centres[$&index] = (loads[index] + loads[index + 1]) / 2
    let index = index + 1
  end
end
let index = 0
while index < length(centres)
  if length(centres) = 1
    let load = centres
  else
    let load = centres[index]
  end
  echo POINT centre:$&index
  print load
  echo END
  let index = index + 1
end
let index = 0
while index < length(loads)
  if length(loads) = 1
    let load = loads
  else
    let load = loads[index]
  end
  echo POINT load:$&index
  print load
  echo END
  let index = index + 1
end
echo POINT max_capacitance
print maxcap
echo END
