Peacap phases bench: non-overlap gaps, leads, complement skew, overshoot, supply
* The phase generator with the loads of its next stages (kit cparasitic to VSS), started from a
* supply ramp (VDD 0 -> vdd in 5 us, every node at 0 V, no operating point). CLK (500 kHz, 50 ohm,
* 5 ns edges) starts at 6 us; P1 is CLK high, 2k..2k+1 us. The last 20 cycles (k = 4..23, 8 to
* 48.2 us) are measured. Gap: later phase rising through 10% of VDD minus earlier phase falling
* through 10%, every P1-family phase (P1E P1A P1) against every P2-family phase (P2 P2A), at the
* end of P1 and of P2; the least is min_gap_ns. Leads and EX delays at 50% of VDD, least over the
* cycles. Complement skew: |X - XB| at 50%, largest over pairs, edges and cycles.
* Overshoot: largest excursion above VDD or below VSS of every net of the cell (internal nodes and
* pins, listed in cellnodes) over the measured cycles, in mV (0 if none).
* A transient that stops early, a measure that cannot be taken or a missing node fails the run
* (exit code 1, no figures printed).

vdd vdd 0 pwl(0 0 5u {vdd})
vclks clks 0 pulse(0 {vdd} 6u 5n 5n 995n 2u)
rclk clks clk 50
* CLK pin: pad, ESD and wire capacitance estimate
xcpad clk 0 cparasitic c=100f
xdut vdd 0 clk p1e p1eb p1a p1ab p1 p1b p2 p2b p2a p2ab ex exb phases
xl1 p1e 0 cparasitic c=30f
xl2 p1eb 0 cparasitic c=30f
xl3 p1a 0 cparasitic c=30f
xl4 p1ab 0 cparasitic c=30f
xl5 p1 0 cparasitic c=250f
xl6 p1b 0 cparasitic c=250f
xl7 p2 0 cparasitic c=250f
xl8 p2b 0 cparasitic c=250f
xl9 p2a 0 cparasitic c=120f
xl10 p2ab 0 cparasitic c=120f
xl11 ex 0 cparasitic c=150f
xl12 exb 0 cparasitic c=150f
.save v(clk) v(p1e) v(p1eb) v(p1a) v(p1ab) v(p1) v(p1b) v(p2) v(p2b) v(p2a) v(p2ab) v(ex) v(exb) i(vdd) v(vdd)
* Save the cell's internal nets (the same list as cellnodes below)
.save v(xdut.ck_b) v(xdut.ck) v(xdut.n1s) v(xdut.a) v(xdut.n2s) v(xdut.b) v(xdut.xr) v(xdut.xl)
+ v(xdut.slp) v(xdut.sln) v(xdut.a_d) v(xdut.da_r) v(xdut.da_c) v(xdut.sap) v(xdut.san)
+ v(xdut.a2) v(xdut.db_r) v(xdut.db_c) v(xdut.sbp) v(xdut.sbn) v(xdut.b1) v(xdut.s_e)
+ v(xdut.gen) v(xdut.s_a) v(xdut.gan) v(xdut.s_1) v(xdut.s_2a) v(xdut.g2an) v(xdut.s_2)
+ v(xdut.exn) v(xdut.exq) v(xdut.s_x) v(xdut.t_e) v(xdut.c_e)
+ v(xdut.t_a) v(xdut.c_a) v(xdut.t_1) v(xdut.c_1) v(xdut.t_2) v(xdut.c_2) v(xdut.t_2a)
+ v(xdut.c_2a) v(xdut.t_x) v(xdut.c_x) v(xdut.sl_q) v(xdut.sl_n) v(xdut.sa_q) v(xdut.sa_n)
+ v(xdut.sb_q) v(xdut.sb_n) v(xdut.xq1) v(xdut.xq2)
* Limit the step to 2 ns, as the channel's benches do: with 5 ns steps the run stopped ('timestep too
* small') where DL's RC node trips its Schmitt trigger (fast and cold, 3.6 V, -40 C)
.options method=gear reltol=1e-4

.control
* Run from the supply ramp; check that the transient reached its stop time
tran 0.5n 48.2u 0 2n uic
if time[length(time)-1] < 48.19u
  echo "phases bench: transient stopped early"
  quit 1
end
let vd = v(vdd)[length(time)-1]
let v10 = 0.1*vd
let vh = 0.5*vd
let per = 2u
let fail = 0
let gap1min = 1
let gap2min = 1
let p1emin = 1
let p1amin = 1
let p2amin = 1
let exp2min = 1
let exp1amin = 1
let skewmax = 0
* Measure cycles k = 4..23: td1 in P1 (before its end), td2 in P2 (before its end)
let k = 4
repeat 20
  let td1 = k*per + 0.5u
  let td2 = k*per + 1.5u
  let f_p1e = -1
  meas tran f_p1e when v(p1e)=$&v10 fall=1 td=$&td1
  let f_p1a = -1
  meas tran f_p1a when v(p1a)=$&v10 fall=1 td=$&td1
  let f_p1 = -1
  meas tran f_p1 when v(p1)=$&v10 fall=1 td=$&td1
  let r_p2 = -1
  meas tran r_p2 when v(p2)=$&v10 rise=1 td=$&td1
  let r_p2a = -1
  meas tran r_p2a when v(p2a)=$&v10 rise=1 td=$&td1
  if min(min(min(f_p1e, f_p1a), min(f_p1, r_p2)), r_p2a) < 0
    let fail = fail + 1
  end
  let g = min(r_p2, r_p2a) - max(max(f_p1e, f_p1a), f_p1)
  let gap1min = min(gap1min, g)
  let f_p2 = -1
  meas tran f_p2 when v(p2)=$&v10 fall=1 td=$&td2
  let f_p2a = -1
  meas tran f_p2a when v(p2a)=$&v10 fall=1 td=$&td2
  let r_p1e = -1
  meas tran r_p1e when v(p1e)=$&v10 rise=1 td=$&td2
  let r_p1a = -1
  meas tran r_p1a when v(p1a)=$&v10 rise=1 td=$&td2
  let r_p1 = -1
  meas tran r_p1 when v(p1)=$&v10 rise=1 td=$&td2
  if min(min(min(f_p2, f_p2a), min(r_p1e, r_p1a)), r_p1) < 0
    let fail = fail + 1
  end
  let g = min(min(r_p1e, r_p1a), r_p1) - max(f_p2, f_p2a)
  let gap2min = min(gap2min, g)
  let h_p1e = -1
  meas tran h_p1e when v(p1e)=$&vh fall=1 td=$&td1
  let h_p1a = -1
  meas tran h_p1a when v(p1a)=$&vh fall=1 td=$&td1
  let h_p1 = -1
  meas tran h_p1 when v(p1)=$&vh fall=1 td=$&td1
  let h_p2a = -1
  meas tran h_p2a when v(p2a)=$&vh fall=1 td=$&td2
  let h_p2 = -1
  meas tran h_p2 when v(p2)=$&vh fall=1 td=$&td2
  if min(min(min(h_p1e, h_p1a), min(h_p1, h_p2a)), h_p2) < 0
    let fail = fail + 1
  end
  let p1emin = min(p1emin, h_p1a - h_p1e)
  let p1amin = min(p1amin, h_p1 - h_p1a)
  let p2amin = min(p2amin, h_p2 - h_p2a)
  let hr_p2 = -1
  meas tran hr_p2 when v(p2)=$&vh rise=1 td=$&td1
  let hr_ex = -1
  meas tran hr_ex when v(ex)=$&vh rise=1 td=$&td1
  let hr_p1a = -1
  meas tran hr_p1a when v(p1a)=$&vh rise=1 td=$&td2
  let hf_ex = -1
  meas tran hf_ex when v(ex)=$&vh fall=1 td=$&td2
  if min(min(hr_p2, hr_ex), min(hr_p1a, hf_ex)) < 0
    let fail = fail + 1
  end
  let exp2min = min(exp2min, hr_ex - hr_p2)
  let exp1amin = min(exp1amin, hf_ex - hr_p1a)
  foreach x p1e p1a p1 p2 p2a ex
    foreach tdx $&td1 $&td2
      let sa = -1
      meas tran sa when v($x)=$&vh cross=1 td=$tdx
      let sb = -1
      meas tran sb when v({$x}b)=$&vh cross=1 td=$tdx
      if min(sa, sb) < 0
        let fail = fail + 1
      end
      let skewmax = max(skewmax, abs(sa - sb))
    end
  end
  let k = k + 1
end
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=8.2u to=48.2u
if idd_avg > 0
  let fail = fail + 1
end
* Find the largest excursion of any net of the cell beyond the rails over the measured cycles
set cellnodes = ( xdut.ck_b xdut.ck xdut.n1s xdut.a xdut.n2s xdut.b xdut.xr xdut.xl xdut.slp
+ xdut.sln xdut.a_d xdut.da_r xdut.da_c xdut.sap xdut.san xdut.a2 xdut.db_r xdut.db_c xdut.sbp
+ xdut.sbn xdut.b1 xdut.s_e xdut.gen xdut.s_a xdut.gan xdut.s_1 xdut.s_2a xdut.g2an xdut.s_2
+ xdut.exn xdut.exq xdut.s_x xdut.t_e xdut.c_e xdut.t_a xdut.c_a xdut.t_1
+ xdut.c_1 xdut.t_2 xdut.c_2 xdut.t_2a xdut.c_2a xdut.t_x xdut.c_x clk p1e p1eb p1a p1ab p1 p1b
+ p2 p2b p2a p2ab ex exb xdut.sl_q xdut.sl_n xdut.sa_q xdut.sa_n xdut.sb_q xdut.sb_n xdut.xq1 xdut.xq2 )
let tw = time ge 8u
let nnodes = 0
let ovmax = 0
set ovnode = none
foreach nd $cellnodes
  let e = -1
  let e = vecmax((v($nd) - v(vdd))*tw)
  let f = -1
  let f = vecmax((0 - v($nd))*tw)
  if min(e, f) < 0
    echo "phases bench: no vector for node $nd"
    let fail = fail + 1
  end
  if max(e, f) > ovmax
    let ovmax = max(e, f)
    set ovnode = $nd
  end
  let nnodes = nnodes + 1
end
if nnodes < 1
  echo "phases bench: empty node list"
  let fail = fail + 1
end
if fail > 0
  echo "phases bench: $&fail measure(s) failed; no figures printed"
  quit 1
end
echo "phases bench: overshoot checked on $&nnodes nets, largest on $ovnode"
let min_gap_ns = min(gap1min, gap2min)*1e9
let gap_p1_end_ns = gap1min*1e9
let gap_p2_end_ns = gap2min*1e9
let p1e_lead_ns = p1emin*1e9
let p1a_lead_ns = p1amin*1e9
let p2a_lead_ns = p2amin*1e9
let ex_after_p2_ns = exp2min*1e9
let ex_after_p1a_ns = exp1amin*1e9
let cskew_ns = skewmax*1e9
let overshoot_mv = ovmax*1e3
let idd_phases_ua = -idd_avg*1e6
print min_gap_ns gap_p1_end_ns gap_p2_end_ns p1e_lead_ns p1a_lead_ns p2a_lead_ns ex_after_p2_ns ex_after_p1a_ns cskew_ns overshoot_mv idd_phases_ua
.endc
.end
