* max_capacitance bisection of {{ cell }} in {{ library }} at {{ corner }}
{% include "_bench.sp" %}
.param load={{ low }} half={{ settle_base }}
.param ramp={{ ramp }}
{% for pin, level in static %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
v{{ related }} {{ related }} 0 pwl(0 {{ start }} {{ '{' }}{{ delay_start }}{{ '}' }} {{ start }} {{ '{' }}{{ delay_start }}+ramp{{ '}' }} {{ end }} {{ '{' }}{{ delay_start }}+half{{ '}' }} {{ end }} {{ '{' }}{{ delay_start }}+half+ramp{{ '}' }} {{ start }})
cload {{ output }} 0 {load}
.option {{ options }}

.control
set num_threads=1
save v({{ output }})
let low = {{ low }}
let high = {{ low }}
let below = 0
let above = 0
let load = {{ low }}
let window = {{ settle_base }}
let iteration = 0
let phase = 0
let bisections = 0
let done = 0

* BRACKET THEN BISECTION
* The window grows with the slowest transition seen at the upper bound, which the transition at any
* smaller load cannot exceed.
while done = 0
  let half = window + 2 * {{ ramp }}
  let tstop = {{ delay_start }} + 2 * half
  alterparam load = $&load
  alterparam half = $&half
  reset
  tran {{ step_time }} $&tstop 0 {{ step_time }}
  meas tran rising trig v({{ output }}) val={{ v_low }} rise=1 targ v({{ output }}) val={{ v_high }} rise=1
  meas tran falling trig v({{ output }}) val={{ v_high }} fall=1 targ v({{ output }}) val={{ v_low }} fall=1
  let slowest = rising
  if falling > rising
    let slowest = falling
  end
  echo POINT $&iteration
  print load rising falling
  echo END
  if phase = 0
    if slowest > {{ target }}
      let phase = 1
      let high = load
      let above = slowest
      let window = {{ settle_base }} + {{ settle_transitions }} * slowest
      let load = sqrt(low * high)
    else
      let low = load
      let below = slowest
      let load = load * {{ expansion_factor }}
      let window = {{ settle_base }} + {{ settle_transitions }} * {{ expansion_factor }} * slowest
      if iteration >= {{ expansions }}
        let done = 1
      end
    end
  else
    if slowest > {{ target }}
      let high = load
      let above = slowest
    else
      let low = load
      let below = slowest
    end
    let load = sqrt(low * high)
    let bisections = bisections + 1
    if bisections >= {{ steps }}
      let done = 1
    end
  end
  destroy all
  let iteration = iteration + 1
end
echo POINT result
print phase bisections low high below above
echo END
quit
.endc
.end
