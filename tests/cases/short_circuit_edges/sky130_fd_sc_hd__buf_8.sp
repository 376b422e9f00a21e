* sky130_fd_sc_hd__buf_8 at {{ corner }}, both output edges at one grid point
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
* A step and reltol of this deck's own, finer than the bench's
.option method=gear reltol=1e-4
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0

* Stage 1 is the input stage and stage 2 the output stage, and each reaches the rails through ammeters
* of its own, named vp_EDGE_STAGE and vg_EDGE_STAGE. ngspice gives a source's current from its positive
* node to its negative one, so each ammeter's positive node is the side the current comes from.

* OUTPUT RISING, INPUT RISING
vin_rise in_rise 0 pwl(0 0 {{ delay_start }} 0 {{ ramp_end }} {{ vdd }})
vp_rise_1 vpwr pwr_a_rise 0
vg_rise_1 gnd_a_rise vgnd 0
vp_rise_2 vpwr pwr_x_rise 0
vg_rise_2 gnd_x_rise vgnd 0
xrise in_rise gnd_a_rise gnd_x_rise vnb vpb pwr_a_rise pwr_x_rise out_rise sky130_fd_sc_hd__buf_8_stages
cload_rise out_rise 0 {{ load }}

* OUTPUT FALLING, INPUT FALLING
vin_fall in_fall 0 pwl(0 {{ vdd }} {{ delay_start }} {{ vdd }} {{ ramp_end }} 0)
vp_fall_1 vpwr pwr_a_fall 0
vg_fall_1 gnd_a_fall vgnd 0
vp_fall_2 vpwr pwr_x_fall 0
vg_fall_2 gnd_x_fall vgnd 0
xfall in_fall gnd_a_fall gnd_x_fall vnb vpb pwr_a_fall pwr_x_fall out_fall sky130_fd_sc_hd__buf_8_stages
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
