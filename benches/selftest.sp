Peacap self-test bench: sensor open, TSTP then TSTN
* Whole channel with the sensor's pins open: SNS carries only its 2 pF pad. Run 1: TSTP high (Ct+ follows
* EXP), TSTN low; run 2: TSTN high, TSTP low; 46 cycles each from power-up. At the S/H output (SHP - SHN,
* held), per volt of excitation:
*   gain = -(Vsh(TSTP) - Vsh(TSTN))/2/vexc, against the drawn ratio 2*Ct/Cf = 2/12
*   (the minus: Ct+ acts as a positive imbalance, which pulls AOP down)
*   gain_err_pct = 100*(gain/(2/12) - 1);  offset_sh_mv = (Vsh(TSTP) + Vsh(TSTN))/2
.param rvcm=10k tstp_on=1 tstn_on=0
.include harness.inc
.control
set noaskquit
save vdd exp exn xdut.shp xdut.shn

* Run TSTP high, then TSTN high (results kept as strings: each tran makes a new plot)
foreach run 1 2
  if $run = 2
    alter etp gain = 0
    alter etn gain = 1
  end
  tran 2n 96.5u uic
  if time[length(time)-1] < 96.49u
    echo "selftest bench: run $run stopped early"
    quit 1
  end
  let shdv = v(xdut.shp) - v(xdut.shn)
  meas tran shd find shdv at=96.4u
  meas tran shd2 find shdv at=92.4u
  meas tran exp2 find v(exp) at=95.9u
  meas tran exp1 find v(exp) at=94.9u
  meas tran exn2 find v(exn) at=95.9u
  meas tran exn1 find v(exn) at=94.9u
  let vexc_r = (exp2 - exp1 + exn1 - exn2)/2
  let settle_r = 1e6*abs(shd - shd2)
  set sh_{$run} = "$&shd"
  set vexc_{$run} = "$&vexc_r"
  set settle_{$run} = "$&settle_r"
end

* Reduce to the figures
let vexc = (($vexc_1) + ($vexc_2))/2
let gain = -(($sh_1) - ($sh_2))/2/vexc
let gain_err_pct = 100*(gain/(2/12) - 1)
let offset_sh_mv = 1e3*(($sh_1) + ($sh_2))/2
let settle_uv = ($settle_1)
if ($settle_2) > ($settle_1)
  let settle_uv = ($settle_2)
end
print vexc gain offset_sh_mv settle_uv
if settle_uv < 100
  print gain_err_pct
else
  echo "unsettled: the S/H output still moves by more than 100 uV over two cycles; gain_err_pct withheld"
end
.endc
.end
