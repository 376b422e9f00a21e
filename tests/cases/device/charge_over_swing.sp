* Charge over swing of {{ device }} at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}
* The gate climbs a staircase along the switching trajectory and the drain steps down between its treads,
* so each gate step moves charge at a fixed drain. A second device stays off while its drain swings the
* supply, so its body carries only the drain junction's charge.
vg g 0 pwl({{ gate }})
vd d 0 pwl({{ drain }})
vs s 0 0
vb b 0 0
xstair d g s b {{ model }} w={{ w_um }} l={{ l_um }}
vjd jd 0 pwl({{ junction_drain }})
vjb jb 0 0
xjunction jd 0 0 jb {{ model }} w={{ w_um }} l={{ l_um }}
.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
set numdgt=12
save i(vd) i(vs) i(vjb) {{ probe }}[id]
tran {{ step }} {{ stop }} 0 {{ step }}
* ngspice gives [id] as a magnitude, so the channel's share of each terminal current takes the polarity's sign
let idrain = -i(vd) - {{ sign }} * {{ probe }}[id]
let isource = -i(vs) + {{ sign }} * {{ probe }}[id]
let ibody = -i(vjb)
echo BENCH staircase
{% for window in windows %}
meas tran qdrain integ idrain from={{ window.start }} to={{ window.stop }}
meas tran qsource integ isource from={{ window.start }} to={{ window.stop }}
echo POINT {{ loop.index0 }}
print qdrain qsource
echo END
{% endfor %}
echo BENCH junction
meas tran qbody integ ibody from=0 to={{ stop }}
echo POINT swing
print qbody
echo END
quit
.endc
.end
