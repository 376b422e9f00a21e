* {{ cell }} output overshoot through the stage sources at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0
v{{ input }} {{ input }} 0 pwl(0 0 {{ delay_start }} 0 {{ ramp_end }} {{ vdd }})
xdut {{ ports | join(' ') }} {{ cell }}
cload {{ output }} 0 {{ load }}
.option {{ options }}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v({{ input }}) v({{ output }}) i(v.xdut.{{ power }}) i(v.xdut.{{ ground }})
tran {{ step }} {{ stop }} 0 {{ step }}
{{ stage_lines }}
let vout = v({{ output }})
meas tran above when vout={{ vdd }} rise=1
meas tran below when vout={{ vdd }} fall=1
meas tran peak max vout
meas tran qshort integ icrowbar_stage{{ index }} from={{ delay_start }} to={{ end }}
wrdata {{ samples }} vout ipower_stage{{ index }} iground_stage{{ index }} icrowbar_stage{{ index }}
echo BENCH overshoot
echo POINT rise
print above below peak qshort
echo END
quit
.endc
.end
