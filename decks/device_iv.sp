* Drain current and switching-trajectory capacitances of {{ devices | map(attribute="name") | join(", ") }} at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}
* Each device has its own gate and drain sources, with source and body grounded. A PMOS is driven with
* negative voltages and every printed value is a magnitude.
{% for device in devices %}
vg_{{ device.name }} g_{{ device.name }} 0 0
vd_{{ device.name }} d_{{ device.name }} 0 0
x{{ device.name }} d_{{ device.name }} g_{{ device.name }} 0 0 {{ device.model }} w={{ device.w_um }} l={{ device.l_um }}
{% endfor %}
{% if trajectory %}

* UNIT INVERTERS
* Each flavour's unit inverter has its own supply, input and load. The input ramps from share start to
* share end of the supply, and a run sets every inverter's load by alterparam.
.param start=0 end=1 ramp=1n{% for inverter in trajectory.inverters %} load_{{ inverter.flavour }}=1f{% endfor %}

{% for inverter in trajectory.inverters %}
.include "{{ inverter.netlist }}"
vpwr_{{ inverter.flavour }} vpwr_{{ inverter.flavour }} 0 {{ inverter.vdd }}
va_{{ inverter.flavour }} a_{{ inverter.flavour }} 0 pwl(0 {{ '{' }}start*{{ inverter.vdd }}{{ '}' }} {{ trajectory.delay_start }} {{ '{' }}start*{{ inverter.vdd }}{{ '}' }} {{ '{' }}{{ trajectory.delay_start }}+ramp{{ '}' }} {{ '{' }}end*{{ inverter.vdd }}{{ '}' }})
xtrajectory_{{ inverter.flavour }} {{ inverter.nodes }} {{ inverter.cell }}
cload_{{ inverter.flavour }} y_{{ inverter.flavour }} 0 {{ '{' }}load_{{ inverter.flavour }}{{ '}' }}
{% endfor %}
{% endif %}

.control
set num_threads=1
set numdgt=12
{% for device in devices %}
{% set probe = "@" ~ device.instance %}

* {{ device.name | upper }}
echo BENCH {{ device.name }}
save v(g_{{ device.name }}) v(d_{{ device.name }}) i(vd_{{ device.name }}) {{ probe }}[cdg] {{ probe }}[csg] {{ probe }}[cgdo] {{ probe }}[cgso] {{ probe }}[capbd]
dc vd_{{ device.name }} {{ device.vds_start }} {{ device.vds_stop }} {{ device.vds_step }} vg_{{ device.name }} 0 {{ device.vgs_stop }} {{ device.vgs_step }}
let sweep_vgs = {{ device.sign }} * v(g_{{ device.name }})
let sweep_vds = {{ device.sign }} * v(d_{{ device.name }})
let sweep_id = {{ -device.sign }} * i(vd_{{ device.name }})
* ngspice-45 gives the intrinsic charge derivatives of the BSIM4 devices in the sky130 subcircuits
* without the overlap, and the overlap separately as cgdo and cgso. The gate-drain capacitance is the
* drain charge's response to the gate, overlap plus -cdg, and the gate-source one likewise overlap
* plus -csg, because the output node and the supply are where the closed form feels them. The drain
* junction is capbd. A device without ad and pd, as in the own cells, keeps its gate-edge sidewall.
let sweep_cgd = {{ probe }}[cgdo] - {{ probe }}[cdg]
let sweep_cgs = {{ probe }}[cgso] - {{ probe }}[csg]
let sweep_cdb = {{ probe }}[capbd]
let index = 0
let count = length(sweep_vgs)
while index < count
  let vgs = sweep_vgs[index]
  let vds = sweep_vds[index]
  let id = sweep_id[index]
  echo POINT $&index
  print vgs vds id
  if abs(vgs + vds - {{ device.vdd }}) < {{ trajectory_tolerance }}
    let cgd = sweep_cgd[index]
    let cgs = sweep_cgs[index]
    let cdb = sweep_cdb[index]
    print cgd cgs cdb
  end
  echo END
  let index = index + 1
end
destroy all
{% endfor %}
{% if trajectory %}

* SWITCHING TRAJECTORIES
echo BENCH trajectory
set wr_singlescale
set wr_vecnames
{% for run in trajectory.runs %}
alterparam start={{ run.start }}
alterparam end={{ run.end }}
alterparam ramp={{ run.ramp }}
{% for flavour, load in run.loads.items() %}
alterparam load_{{ flavour }}={{ load }}
{% endfor %}
reset
* A reset drops the save list, and without it ngspice keeps no device parameter over time
save{% for inverter in trajectory.inverters %} v(a_{{ inverter.flavour }}) v(y_{{ inverter.flavour }}) {{ inverter.nmos }} {{ inverter.pmos }}{% endfor %}

tran {{ run.step }} {{ run.stop }} 0 {{ run.step }}
wrdata {{ run.file }}{% for inverter in trajectory.inverters %} v(a_{{ inverter.flavour }}) v(y_{{ inverter.flavour }}) {{ inverter.nmos }} {{ inverter.pmos }}{% endfor %}

let samples = length(time)
echo POINT {{ run.name }}
print samples
echo END
destroy all
{% endfor %}
{% endif %}
quit
.endc
.end
