gain_cells_block: cell current against 150 IBk from the supply current, and gain from RFIN to OUT, drawn gain cells on the drawn ladder

.include ../spice/fixtures.spice

* VCAS and the input termination come from their schematics (make netlist), as fixtures
.include ../build/lvs/cascode_bias.spice
.include ../build/lvs/termination.spice

.param cell = 0

vdd vdd 0 {vdd}

* VBN from the ITAIL fixture into a 20/1 diode, as MREF in the steering
xtail vbn vdd tail_source
xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0

* IBk from a pfet_01v8 mirror of the reference, as the steering's outputs; only the
* output of the cell under test has a supply, so the others carry nothing
xmsink pg vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmout0 ib0s pg sup0 sup0 sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmout1 ib1s pg sup1 sup1 sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmout2 ib2s pg sup2 sup2 sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmout3 ib3s pg sup3 sup3 sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0
vsup0 sup0 0 {cell == 0 ? vdd : 0}
vsup1 sup1 0 {cell == 1 ? vdd : 0}
vsup2 sup2 0 {cell == 2 ? vdd : 0}
vsup3 sup3 0 {cell == 3 ? vdd : 0}
vm0 ib0s ib0 0
vm1 ib1s ib1 0
vm2 ib2s ib2 0
vm3 ib3s ib3 0

* input: 50 ohm source, termination and the 18 nH coil of Q 15
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xterm rfin 0 termination
lcoil rfin coil 18n
rcoil coil 0 4.52

* vmdd carries the block's supply current: the cell under test through R_L and the
* pfet load, the load's bias branch, which the copy of replica k sets to about IBk,
* and, with cell 3 on, the hold-off mirrors (about 3 IB3/4)
vmdd vdd vddc 0
xladder rfin t0 t1 t2 t3 0 ladder
xcells t0 t1 t2 t3 ib0 ib1 ib2 ib3 vcas out vddc 0 gain_cells
xbias vbn out vcas vdd 0 cascode_bias

* buffer input
cbuf out 0 1p

.control
set num_threads=1
let ratio_worst = 1
foreach k 0 1 2 3
  alterparam cell = $k
  reset
  op
  let ib = vm{$k}#branch
  let ratio = (vmdd#branch - ib) / (150 * ib)
  echo "cell{$k}_ratio = $&ratio"
  let ib_ua = ib * 1e6
  echo "ib{$k}_ua = $&ib_ua"
  if abs(ratio - 1) gt abs(ratio_worst - 1)
    let ratio_worst = ratio
  end
  if $k eq 0
    let icell = vmdd#branch * 1000
    echo "cell0_ma = $&icell"
    echo "vcas = $&v(vcas)"
    echo "out_dc = $&v(out)"
  end
  destroy all
end
echo "cell_ratio_worst = $&ratio_worst"

alterparam cell = 0
reset
ac lin 1 770e6 770e6
let gain = db(v(out) / v(rfin))
echo "gain_770_db = $&gain"
.endc
.end
