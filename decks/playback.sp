* playback of the {{ flavour }} unit inverter at {{ corner }}
{% if transistor %}
.lib "{{ model_library }}" {{ process }}
.include "{{ transistor.netlist }}"
{% endif %}
.temp {{ temperature }}
.option {{ options }}

* PLAYBACK INVERTER
.subckt {{ playback.name }} A VGND VNB VPB VPWR Y
bn Y VGND i={{ playback.nmos.current }}
bp VPWR Y i={{ playback.pmos.current }}
cgdn A Y {{ playback.nmos.cgd }}
cgsn A VGND {{ playback.nmos.cgs }}
cdbn Y VNB {{ playback.nmos.cdb }}
cgdp A Y {{ playback.pmos.cgd }}
cgsp A VPWR {{ playback.pmos.cgs }}
cdbp Y VPB {{ playback.pmos.cdb }}
.ends {{ playback.name }}

* DC INSTANCE
* Input and output are both forced, so VGND carries the NMOS current alone and VPWR the PMOS current.
vvpwr_dc vpwr_dc 0 {{ vdd }}
vvpb_dc vpb_dc 0 {{ vdd }}
vvgnd_dc vgnd_dc 0 0
vvnb_dc vnb_dc 0 0
vad a_dc 0 0
vyd y_dc 0 0
xdc a_dc vgnd_dc vnb_dc vpb_dc vpwr_dc y_dc {{ playback.name }}
{% if transistor %}

* TRANSIENT INSTANCES
.param start=0 end={{ vdd }} ramp=1n
* The law has no output conductance in saturation or cut-off, so from ngspice's first guess the
* behavioural output would be a singular node. We set that guess at the rail where the output starts,
* which is the level where the input ends.
.nodeset v(y_playback)={end}
va a 0 pwl(0 {start} {{ delay_start }} {start} {{ '{' }}{{ delay_start }}+ramp{{ '}' }} {end})
{% for kind, subcircuit in kinds %}
vvpwr_{{ kind }} vpwr_{{ kind }} 0 {{ vdd }}
vvpb_{{ kind }} vpb_{{ kind }} 0 {{ vdd }}
vvgnd_{{ kind }} vgnd_{{ kind }} 0 0
vvnb_{{ kind }} vnb_{{ kind }} 0 0
x{{ kind }} a vgnd_{{ kind }} vnb_{{ kind }} vpb_{{ kind }} vpwr_{{ kind }} y_{{ kind }} {{ subcircuit }}
cload_{{ kind }} y_{{ kind }} 0 {{ load }}
{% endfor %}
{% endif %}

.control
set num_threads=1
* wrdata prints numdgt digits, and 17 gives the exact voltages at which Python evaluates the law
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(a_dc) v(y_dc) i(vvgnd_dc) i(vvpwr_dc){% if transistor %} v(a){% for kind, _ in kinds %} v(y_{{ kind }}) i(vvpwr_{{ kind }}) i(vvgnd_{{ kind }}){% endfor %}{% endif %}

{% if transistor %}

* TRANSIENT
echo BENCH transient
{% for point in points %}
alterparam start={{ point.start }}
alterparam end={{ point.end }}
alterparam ramp={{ point.ramp }}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% for kind, _ in kinds %}
meas tran delay_{{ kind }} trig v(a) val={{ vmid }} {{ point.input_edge }}=1 targ v(y_{{ kind }}) val={{ vmid }} {{ point.output_edge }}=1
let ipower_{{ kind }} = -i(vvpwr_{{ kind }})
let iground_{{ kind }} = i(vvgnd_{{ kind }})
let ishort_{{ kind }} = (ipower_{{ kind }} lt iground_{{ kind }}) * ipower_{{ kind }} + (ipower_{{ kind }} ge iground_{{ kind }}) * iground_{{ kind }}
let icrowbar_{{ kind }} = ishort_{{ kind }} * (ishort_{{ kind }} gt 0)
meas tran qshort_{{ kind }} integ icrowbar_{{ kind }} from={{ delay_start }} to={{ point.window_end }}
meas tran vend_{{ kind }} find v(y_{{ kind }}) at={{ point.window_end }}
{% endfor %}
echo POINT {{ point.name }}
print{% for kind, _ in kinds %} delay_{{ kind }} qshort_{{ kind }} vend_{{ kind }}{% endfor %}

echo END
destroy all
{% endfor %}
{% endif %}

* DC
* ngspice accepts a DC point once the source current is within reltol of its last linearisation, which
* at the transient's reltol is as large as the bound itself. The bench comes last and tightens both
* tolerances, so that the accepted current is the law's at the forced voltages.
echo BENCH dc
option reltol={{ dc.reltol }} abstol={{ dc.abstol }}
dc vyd {{ dc.output_from }} {{ dc.output_to }} {{ dc.step }} vad 0 {{ vdd }} {{ dc.step }}
wrdata {{ dc.file }} v(a_dc) v(y_dc) i(vvgnd_dc) i(vvpwr_dc)
let points = length(v(y_dc))
echo POINT sweep
print points
echo END
quit
.endc
.end
