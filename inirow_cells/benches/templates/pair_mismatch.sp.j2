* pair_mismatch: input offset of cc_pair over {{ samples }} seeded mismatch samples at tt

* kit, tt with mismatch
.lib {{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

* cell
.include {{ netlist }}

* bias
VG1 g1 0 {{ bias.vcm }}
VG2 g2 0 {{ bias.vcm }}
VS s 0 {{ bias.vs }}
VDD vdd 0 {{ bias.vd }}

* drain current sensing
VSENSE1 vdd d1 0
VSENSE2 vdd d2 0

XPAIR d1 d2 g1 g2 s 0 cc_pair

.control
* One thread a run, because ngspice starts two OpenMP threads without it despite OMP_NUM_THREADS
set num_threads=1

* setseed, because set rndseed inside .control does not repeat run to run
setseed {{ seed }}

let n = 0
while n < {{ samples }}
  * new mismatch draw
  reset

  * Newton steps on VG2 to equal drain currents, gm2 from a second point 1 step above
  setplot const
  let vg2 = {{ bias.vcm }}
  let k = 0
  while k < {{ newton_steps }}
    alter VG2 dc = $&vg2
    op
    set balanced = $curplot
    setplot const
    let vraised = vg2 + {{ bias.step }}
    alter VG2 dc = $&vraised
    op
    set raised = $curplot
    setplot const
    let i1 = {$balanced}.vsense1#branch
    let i2 = {$balanced}.vsense2#branch
    let gm2 = ({$raised}.vsense2#branch - i2) / {{ bias.step }}
    let vg2 = vg2 + (i1 - i2) / gm2
    destroy $balanced $raised
    let k = k + 1
  end

  * currents equal at the solved VG2
  alter VG2 dc = $&vg2
  op
  set solved = $curplot
  setplot const
  let residual = abs({$solved}.vsense1#branch - {$solved}.vsense2#branch) / abs({$solved}.vsense1#branch)
  destroy $solved

  * offset in mV
  let vos_mv = (vg2 - {{ bias.vcm }}) * 1000
  if residual > {{ residual_max }}
    echo "sample $&n no convergence: residual $&residual"
  else
    echo "sample $&n vos_mv = $&vos_mv"
  end
  let n = n + 1
end
quit
.endc

.end
