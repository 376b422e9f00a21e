.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
.param vdd={{ vdd }}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
xdut {{ ports | join(' ') }} {{ cell }}
