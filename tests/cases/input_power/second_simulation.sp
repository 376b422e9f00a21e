* {{ cell }} input {{ pin }} toggled while its output stays steady, at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0
{% for name, level in held %}
v{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
v{{ pin }} {{ pin }} 0 pwl(0 0 {{ rise_start }} 0 {{ rise_ramp_end }} {{ vdd }} {{ fall_start }} {{ vdd }} {{ fall_ramp_end }} 0)
xdut {{ ports | join(' ') }} {{ cell }}
cload {{ output }} 0 {{ load }}
.option method=gear reltol={{ reltol }}

.control
set num_threads=1
set numdgt=12
save i(vvpwr) i(vvpb) v({{ output }})
tran {{ step }} {{ stop }} 0 {{ step }}
let isupply = -(i(vvpwr) + i(vvpb))
meas tran qrise integ isupply from={{ rise_start }} to={{ fall_start }}
meas tran qfall integ isupply from={{ fall_start }} to={{ fall_end }}
meas tran vrise find v({{ output }}) at={{ fall_start }}
meas tran vfall find v({{ output }}) at={{ fall_end }}
echo BENCH second_simulation
echo POINT edges
print qrise qfall vrise vfall
echo END
quit
.endc
.end
