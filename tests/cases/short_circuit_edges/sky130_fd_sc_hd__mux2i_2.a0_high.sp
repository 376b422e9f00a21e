* sky130_fd_sc_hd__mux2i_2 at {{ corner }}, S to Y at A0&!A1, both output edges at one grid point
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
* A step and reltol of this deck's own, finer than the bench's
.option method=gear reltol=1e-4
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0
va0 a0 0 {{ vdd }}
va1 a1 0 0

* Stage 1 is the select inverter and stage 2 the branch of the output stage that conducts at this
* side state, and each reaches the rails through ammeters of its own, named vp_EDGE_STAGE and
* vg_EDGE_STAGE. ngspice gives a source's current from its positive node to its negative one, so each
* ammeter's positive node is the side the current comes from.
* X8/X9 and X10/X16 on S are left out of the stage columns, since X1/X13 (A1 low) and X5/X11 (A0 high)
* cut their path to the other rail.

* OUTPUT RISING, INPUT RISING
vs_rise s_rise 0 pwl(0 0 {{ delay_start }} 0 {{ ramp_end }} {{ vdd }})
vp_rise_1 vpwr pwr_select_rise 0
vg_rise_1 gnd_select_rise vgnd 0
vp_rise_2 vpwr pwr_inner_rise 0
vg_rise_2 gnd_inner_rise vgnd 0
vp_rise_held vpwr pwr_s_rise 0
vg_rise_held gnd_s_rise vgnd 0
xrise a0 a1 s_rise gnd_inner_rise gnd_s_rise gnd_select_rise vnb vpb pwr_inner_rise pwr_s_rise pwr_select_rise
+ out_rise sky130_fd_sc_hd__mux2i_2_branches
cload_rise out_rise 0 {{ load }}

* OUTPUT FALLING, INPUT FALLING
vs_fall s_fall 0 pwl(0 {{ vdd }} {{ delay_start }} {{ vdd }} {{ ramp_end }} 0)
vp_fall_1 vpwr pwr_select_fall 0
vg_fall_1 gnd_select_fall vgnd 0
vp_fall_2 vpwr pwr_inner_fall 0
vg_fall_2 gnd_inner_fall vgnd 0
vp_fall_held vpwr pwr_s_fall 0
vg_fall_held gnd_s_fall vgnd 0
xfall a0 a1 s_fall gnd_inner_fall gnd_s_fall gnd_select_fall vnb vpb pwr_inner_fall pwr_s_fall pwr_select_fall
+ out_fall sky130_fd_sc_hd__mux2i_2_branches
cload_fall out_fall 0 {{ load }}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save i(vp_rise_1) i(vg_rise_1) i(vp_rise_2) i(vg_rise_2) i(vp_fall_1) i(vg_fall_1) i(vp_fall_2) i(vg_fall_2) v(out_rise) v(out_fall)
echo BENCH {{ bench }}
tran 1p {{ stop }} 0 1p
wrdata {{ samples }} i(vp_rise_1) i(vg_rise_1) i(vp_rise_2) i(vg_rise_2) i(vp_fall_1) i(vg_fall_1) i(vp_fall_2) i(vg_fall_2) v(out_rise) v(out_fall)
quit
.endc
.end
