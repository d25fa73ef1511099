gain_cells block bench: ladder, gain cells and cascode bias at the nominal steering split

.param vc=0.40
.param width=0.0216 vr1=0.43 vr2=0.56 vr3=0.69
.func sig(x) {1/(1+exp(-x))}
.func frac0(v) {sig((vr1-v)/width)}
.func frac1(v) {sig((v-vr1)/width)*sig((vr2-v)/width)}
.func frac2(v) {sig((v-vr1)/width)*sig((v-vr2)/width)*sig((vr3-v)/width)}
.func frac3(v) {sig((v-vr1)/width)*sig((v-vr2)/width)*sig((v-vr3)/width)}

* bench split in place of the steering block, one pfet mirror per cell
.subckt split_source IB0 IB1 IB2 IB3 VDD VSS
i0 g0 VSS {100u*frac0(vc)}
i1 g1 VSS {100u*frac1(vc)}
i2 g2 VSS {100u*frac2(vc)}
i3 g3 VSS {100u*frac3(vc)}
xd0 g0 g0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xd1 g1 g1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xd2 g2 g2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xd3 g3 g3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xo0 IB0 g0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xo1 IB1 g1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xo2 IB2 g2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xo3 IB3 g3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

vdd vdd 0 {vdd}

* reference diode, a copy of the one in the steering block
iref vdd vbn 100u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* input: 50 ohm source, termination and the 32 nH coil of Q 15
vsrc src 0 dc 0 ac 0
rsrc src rfin 50
xterm rfin 0 termination
lcoil rfin coil 32n
rcoil coil 0 8.04

xsteer ib0s ib1s ib2s ib3s vdd 0 split_source
vm0 ib0s ib0 0
vm1 ib1s ib1 0
vm2 ib2s ib2 0
vm3 ib3s ib3 0

xladder rfin t0 t1 t2 t3 0 ladder
xcells t0 t1 t2 t3 ib0 ib1 ib2 ib3 vcas out vdd 0 gain_cells
xbias vbn vcas vdd 0 cascode_bias

* buffer input
cbuf out 0 1p

.control
set num_threads=1
let margin = 10
foreach step 40 45 50 55 60 65 70 75 80
  let vcv = $step / 100
  alterparam vc = $&vcv
  reset
  op
  let ib = vector(4)
  let ib[0] = i(vm0)
  let ib[1] = i(vm1)
  let ib[2] = i(vm2)
  let ib[3] = i(vm3)
  let icell = vector(4)
  let icell[0] = @m.xcells.xm_in0.msky130_fd_pr__nfet_01v8[id]
  let icell[1] = @m.xcells.xm_in1.msky130_fd_pr__nfet_01v8[id]
  let icell[2] = @m.xcells.xm_in2.msky130_fd_pr__nfet_01v8[id]
  let icell[3] = @m.xcells.xm_in3.msky130_fd_pr__nfet_01v8[id]
  let vdsat = vector(4)
  let vdsat[0] = @m.xcells.xm_in0.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat[1] = @m.xcells.xm_in1.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat[2] = @m.xcells.xm_in2.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat[3] = @m.xcells.xm_in3.msky130_fd_pr__nfet_01v8[vdsat]
  let vds = vector(4)
  let vds[0] = v(xcells.d0)
  let vds[1] = v(xcells.d1)
  let vds[2] = v(xcells.d2)
  let vds[3] = v(xcells.d3)
  let tap = vector(4)
  let tap[0] = v(t0)
  let tap[1] = v(t1)
  let tap[2] = v(t2)
  let tap[3] = v(t3)
  let k = 0
  while k < 4
    let frac = ib[k] / 100u
    if frac ge 0.01
      let ratio = icell[k] / (150 * ib[k])
      echo "cell{$&k}_ratio_v$step = $&ratio"
      let m = vds[k] - vdsat[k]
      if m lt margin
        let margin = m
      end
    end
    if frac lt 0.001
      let bias = tap[k]
      echo "t{$&k}_bias_v$step = $&bias"
    end
    let k = k + 1
  end
  if $step eq 40
    echo "vcas = $&v(vcas)"
    echo "out_dc_v40 = $&v(out)"
  end
end
echo "vdsat_margin_min = $&margin"
.endc
.end
