* {{ cell }} with stages that switch in opposite directions at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 {{ delay_start }} 0 {{ ramp_end }} {{ vdd }})
vb b 0 pwl(0 {{ vdd }} {{ delay_start }} {{ vdd }} {{ ramp_end }} 0)
xdut a b vgnd vnb vpb vpwr x y {{ cell }}
cx x 0 {{ load }}
cy y 0 {{ load }}
* Stage 0 has no path to VPWR that could hold X high, so both outputs start from set values
.ic v(x)={{ vdd }} v(y)=0
.option {{ options }}

.control
set num_threads=1
set numdgt=12
save v(x) v(y) i(vvpwr) i(vvgnd){% for stage in stages %} i(v.xdut.{{ stage.power }}) i(v.xdut.{{ stage.ground }}){% endfor %}

tran {{ step }} {{ stop }} 0 {{ step }}
{% for stage in stages %}
{{ stage.lines }}
meas tran qshort_stage{{ stage.index }} integ icrowbar_stage{{ stage.index }} from={{ delay_start }} to={{ end }}
{% endfor %}
let ipower_cell = -i(vvpwr)
let iground_cell = i(vvgnd)
let ishort_cell = (ipower_cell lt iground_cell) * ipower_cell + (ipower_cell ge iground_cell) * iground_cell
let icrowbar_cell = ishort_cell * (ishort_cell gt 0)
meas tran qshort_cell integ icrowbar_cell from={{ delay_start }} to={{ end }}
meas tran qpower_cell integ ipower_cell from={{ delay_start }} to={{ end }}
meas tran qground_cell integ iground_cell from={{ delay_start }} to={{ end }}
meas tran vx_end find v(x) at={{ end }}
meas tran vy_end find v(y) at={{ end }}
echo BENCH opposite_stages
echo POINT together
print{% for stage in stages %} qshort_stage{{ stage.index }}{% endfor %} qshort_cell qpower_cell qground_cell vx_end vy_end
echo END
quit
.endc
.end
