.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
.param vdd={{ vdd }}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
xdut {{ ports | join(' ') }} {{ cell }}
* Every input is a ramp from start to end and, after half, back again. A bench holds a pin steady by
* giving it equal start and end, and puts the return beyond its stop time when it needs one edge.
.param slew={{ first_slew }} half=1
.param ramp={slew/{{ ramp_share }}}
{% for pin in inputs %}
.param start_{{ pin }}=0 end_{{ pin }}=0
v{{ pin }} {{ pin }} 0 pwl(0 {start_{{ pin }}} {{ '{' }}{{ delay_start }}{{ '}' }} {start_{{ pin }}} {{ '{' }}{{ delay_start }}+ramp{{ '}' }} {end_{{ pin }}} {{ '{' }}{{ delay_start }}+half{{ '}' }} {end_{{ pin }}} {{ '{' }}{{ delay_start }}+half+ramp{{ '}' }} {start_{{ pin }}})
{% endfor %}
cload {{ output }} 0 0
