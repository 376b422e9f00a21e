* ufc_inv_svt_1 at {{ corner }}, both output edges at one grid point
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
* A step and reltol of this deck's own, finer than the bench's
.option method=gear reltol=1e-4
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0

* The inverter is one stage, so its VPWR and VGND pins carry i_P and i_G. Each copy reaches the rails
* through ammeters of its own, named vp_EDGE_STAGE and vg_EDGE_STAGE. ngspice gives a source's current
* from its positive node to its negative one, so each ammeter's positive node is the side the current
* comes from.

* OUTPUT RISING, INPUT FALLING
vin_rise in_rise 0 pwl(0 {{ vdd }} {{ delay_start }} {{ vdd }} {{ ramp_end }} 0)
vp_rise_1 vpwr pwr_rise 0
vg_rise_1 gnd_rise vgnd 0
xrise in_rise gnd_rise vnb vpb pwr_rise out_rise ufc_inv_svt_1
cload_rise out_rise 0 {{ load }}

* OUTPUT FALLING, INPUT RISING
vin_fall in_fall 0 pwl(0 0 {{ delay_start }} 0 {{ ramp_end }} {{ vdd }})
vp_fall_1 vpwr pwr_fall 0
vg_fall_1 gnd_fall vgnd 0
xfall in_fall gnd_fall vnb vpb pwr_fall out_fall ufc_inv_svt_1
cload_fall out_fall 0 {{ load }}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save i(vp_rise_1) i(vg_rise_1) i(vp_fall_1) i(vg_fall_1) v(out_rise) v(out_fall)
echo BENCH {{ bench }}
tran 1p {{ stop }} 0 1p
wrdata {{ samples }} i(vp_rise_1) i(vg_rise_1) i(vp_fall_1) i(vg_fall_1) v(out_rise) v(out_fall)
quit
.endc
.end
