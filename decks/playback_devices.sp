* playback of the accepted devices of the alpha-power fits at {{ corner }}
* Each device is its law alone as a B-source, so the deck loads no model library. Its source sits at
* its rail, ground for an NMOS and VDD for a PMOS, as in the unit inverter.
{% for device in devices %}
vs_{{ device.name }} s_{{ device.name }} 0 {{ device.source }}
vg_{{ device.name }} g_{{ device.name }} 0 0
vd_{{ device.name }} d_{{ device.name }} 0 0
b_{{ device.name }} {{ device.current_from }} {{ device.current_to }} i={{ device.current }}
{% endfor %}

.control
set num_threads=1
* wrdata prints numdgt digits, and 17 gives the exact voltages at which Python evaluates the law
set numdgt=17
set wr_singlescale
set wr_vecnames
* ngspice accepts a DC point once the source current is within reltol of its last linearisation, which
* at the default reltol of 1e-3 is as large as the bound itself. Both tolerances are tightened, so that
* the accepted current is the law's at the forced voltages.
option reltol={{ reltol }} abstol={{ abstol }}
{% for device in devices %}

* {{ device.name | upper }}
echo BENCH {{ device.name }}
dc vd_{{ device.name }} {{ device.drain_from }} {{ device.drain_to }} {{ step }} vg_{{ device.name }} 0 {{ device.vdd }} {{ step }}
wrdata {{ device.file }} v(g_{{ device.name }}) v(d_{{ device.name }}) i(vd_{{ device.name }})
let points = length(v(d_{{ device.name }}))
echo POINT sweep
print points
echo END
destroy all
{% endfor %}
quit
.endc
.end
