insdbl loop: phase margin of each self-biased stage's loop through its Rf
* Prints pm_inbuf, pm_cmpinv, phase_margin_deg (the worse of the two), and the
* unity-loop-gain frequencies fu_inbuf_mhz, fu_cmpinv_mhz, from AC analyses
* at the operating point of the whole macro with the sine off.
*
* The loops:
*   inbuf:  inverter xtop.xin.g -> xtop.bufo, Rf from bufo back to g; g also
*           sees Cc and the 50 ohm source.
*   cmpinv: the comparator's output inverter xtop.xcore.xcmp_cg -> xcmp_co,
*           Rf from co back to cg; cg also sees Cac to the pair's drain d2.
*           The names are the drawn core's extracted nets (its labels join
*           instance and net with _), so the bench runs on the extracted core
*           only; the schematic's nodes are xcmp.cg and so on.
* A loop can't be cut inside a cell, so each is measured closed, by two
* injections (g = the inverter's input, out = its output):
*   A(jw)    = v(out)/v(g) with the drive at the stage's input (rf_in through
*              the 50 ohm source for inbuf; an AC current into d2 for cmpinv)
*              and nothing injected at out;
*   beta(jw) = v(g)/v(out) with an AC current into out and the input held at
*              its source impedance (the source's AC off; d2's current off).
* With the two nodes' equations Y11 vg + Y12 vout = Ig, Y21 vg + Y22 vout = Iout,
* A = -Y21/Y22 and beta = -Y12/Y11, so det = Y11 Y22 (1 - A beta): the loop's
* natural frequencies are the zeros of 1 - A beta. Convention: the inverter
* inverts, the loop is negative feedback, and its loop gain is T = -A beta
* (positive, near the inverter's loaded gain, at low frequency; the closed
* loop's denominator is 1 + T). fu is where |T| falls through 1, and the
* phase margin there is 180 - |arg T| with arg T in (-180, 180] (= 180 + arg T
* for the usual lagging loop); the worst over all such crossings is printed.
* If |T| never falls through 1 the margin prints as 180 and fu as 0.
* Checked: ngspice-45 connects a deck element to an inner node named by its
* flattened path (a current source into x.y.mid of a two-level resistor
* divider moved the node by I times its Thevenin resistance). A name it does
* not know makes a new floating node without an error, so the deck checks
* that each injection moves the nodes behind it (run 2: g; run 3: cg; run 4:
* cg), and that the pair sits balanced (g2 within 10 mV of ref at
* the operating point); if not, it prints an error line and no figure.
* The method was checked on a linear two-pole stand-in of this loop (Cc 1 pF,
* 50 ohm, Rf 100k, gm 1.2 mS) against the textbook break (a 1 GH inductor
* carrying the DC path and a 1 F capacitor injecting the test voltage at the
* amplifier's controlling input, the gate capacitance left on the return
* node): phase margins of 35.7, 44.4, 48.3, 68.2 and 84.8 deg agreed within
* 0.06 deg, fu within 0.2%, and a loop gain under 1 gave 180 for both.
* The loop gain also counts the forward current through Rf and the Miller
* capacitance in A; at fu (tens of MHz) that current is about 1% of gm v(g)
* (1/Rf = 10 uS against a gm near 1 mS).
* Loads: the doubler bench's (50 fF load inverter, prescaler outputs), test
* logic idle (test_en low).
.param vin_pp=0.6 fin=6e8
.include ../cells/insdbl_top.spice

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
* The LO source with its sine off: 50 ohm to ground, the inbuf loop's AC drive.
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
ibias vdd ibias 20u
vten test_en 0 0
xtop vdd 0 rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58
cci8 clk_in8 0 2f
cco8 clk_out8 0 2f
* The comparator at its deciding point. The level shift holds the pair's gates at vb whatever tri does,
* so the pair sits balanced (g2 = ref) with the sine off, as at each crossing, and d2 has its working
* impedance behind Cac. tri itself rests near a rail with the sine off; a DC source through a 1 GH
* inductor (open above a few Hz, so the AC analyses see none of it) holds it at VDD/2 as in operation.
vtri trih 0 {vdd/2}
ltri trih xtop.xcore.tri 1g
* AC current injections (no DC): at the input stage's output, at the pair's
* drain d2 (the comparator stage's drive), at the output inverter's output.
iout 0 xtop.bufo dc 0 ac 0
id2 0 xtop.xcore.xcmp_d2 dc 0 ac 0
ico 0 xtop.xcore.xcmp_co dc 0 ac 0
* With the sine off the squarer's Schmitt sits inside its hysteresis, where the operating point may find
* its unstable middle (sb at 0.84 V at ss_cold and 1.11 V at tt in runs of this deck). Its gates load the
* input stage's output, so the state is pinned: sb high, which gives the lower margin (0.2 to 0.5 deg
* under sb low at the three corners).
.nodeset v(xtop.xcore.xsq_sb)={vdd}

.save v(xtop.xin.g) v(xtop.bufo) v(xtop.xcore.xcmp_cg) v(xtop.xcore.xcmp_co) v(xtop.xcore.xcmp_ref) v(xtop.xcore.xcmp_g2) v(vdd)
.control
set units=degrees
op
let vref = v(xtop.xcore.xcmp_g2) - v(xtop.xcore.xcmp_ref)
let ok0 = abs(vref) le 0.01
if ok0 eq 0
  echo "loop: error: g2 - ref = $&vref V: the pair is not balanced"
end
* 1: the source drives rf_in -> A of inbuf
ac dec 50 1k 100g
let ain = v(xtop.bufo)/v(xtop.xin.g)
* 2: a current into bufo, source off -> beta of inbuf
alter @vsrc[acmag]=0
alter @iout[acmag]=1
ac dec 50 1k 100g
let bin = v(xtop.xin.g)/v(xtop.bufo)
let ok2 = vecmax(mag(v(xtop.xin.g))) gt 1e-6
if ok2 eq 0
  echo "loop: error: the current into xtop.bufo does not reach g"
end
* 3: a current into d2 -> A of cmpinv
alter @iout[acmag]=0
alter @id2[acmag]=1
ac dec 50 1k 100g
let acm = v(xtop.xcore.xcmp_co)/v(xtop.xcore.xcmp_cg)
let ok3 = vecmax(mag(v(xtop.xcore.xcmp_cg))) gt 1e-6
if ok3 eq 0
  echo "loop: error: the current into xtop.xcore.xcmp_d2 does not reach cg"
end
* 4: a current into co, d2's current off -> beta of cmpinv
alter @id2[acmag]=0
alter @ico[acmag]=1
ac dec 50 1k 100g
let bcm = v(xtop.xcore.xcmp_cg)/v(xtop.xcore.xcmp_co)
let ok4 = vecmax(mag(v(xtop.xcore.xcmp_cg))) gt 1e-6
if ok4 eq 0
  echo "loop: error: the current into xtop.xcore.xcmp_co does not reach cg"
end
let tin = -ac1.ain*ac2.bin
let tcm = -ac3.acm*bcm
let f = real(frequency)
let n = length(f)
let k = 1
while k le 2
  if k eq 1
    let tm = mag(tin)
    let tp = ph(tin)
  else
    let tm = mag(tcm)
    let tp = ph(tcm)
  end
  let pm = 180
  let fu = 0
  let i = 1
  while i lt n
    if (tm[i-1] ge 1) and (tm[i] lt 1)
      let x = log10(tm[i-1])/(log10(tm[i-1]) - log10(tm[i]))
      let dp = tp[i] - tp[i-1]
      if dp gt 180
        let dp = dp - 360
      end
      if dp lt -180
        let dp = dp + 360
      end
      let p = tp[i-1] + x*dp
      if p gt 180
        let p = p - 360
      end
      if p le -180
        let p = p + 360
      end
      let pmi = 180 - abs(p)
      if pmi lt pm
        let pm = pmi
        let fu = 10^(log10(f[i-1]) + x*(log10(f[i]) - log10(f[i-1])))
      end
    end
    let i = i + 1
  end
  if k eq 1
    let pm_inbuf = pm
    let fu_inbuf_mhz = fu/1e6
    let t0_inbuf = tm[0]
  else
    let pm_cmpinv = pm
    let fu_cmpinv_mhz = fu/1e6
    let t0_cmpinv = tm[0]
  end
  let k = k + 1
end
let phase_margin_deg = pm_inbuf
if pm_cmpinv lt pm_inbuf
  let phase_margin_deg = pm_cmpinv
end
if op1.ok0*ac2.ok2*ac3.ok3*ok4 eq 1
  echo "pm_inbuf = $&pm_inbuf"
  echo "pm_cmpinv = $&pm_cmpinv"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "fu_inbuf_mhz = $&fu_inbuf_mhz"
  echo "fu_cmpinv_mhz = $&fu_cmpinv_mhz"
* Loop gain at 1 kHz (the inverter's loaded gain), for the record.
  echo "t0_inbuf = $&t0_inbuf"
  echo "t0_cmpinv = $&t0_cmpinv"
end
.endc
.end
