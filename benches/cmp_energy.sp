comparator energy per decision, both modes

XDUT inp inn clk oneway q vddp vdd vss comparator

* SUPPLIES
* VDDP is an ammeter on the preamp supply. The energy is taken from the VDD pin, which feeds
* vddp too. The gate charge of clk and oneway comes from their own sources and is not counted.
VSS vss 0 0
VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDP vdd vddp 0
VCM vcms 0 {vcm}
RCM vcms vcm 100

* INPUTS
* Each top plate sees the 10.2 pF array to VCM and the source behind 100 ohm. At +1.4 V and -1.4 V
* one preamp node parks near VDD/2 for the rest of the high phase, as in a full-scale MSB decision.
.param mode=0 period=1.0417u high=469n start=300n
.param v1=1m v2=-1m v3=0 v4=0.5 v5=-0.5 v6=1.4 v7=-1.4
.param t1={start+period-300n} t2={t1+period} t3={t2+period} t4={t3+period} t5={t4+period}
.param t6={t5+period} t7={t6+period}
VIP inps 0 PWL(0 {vcm+v1/2} {t1} {vcm+v1/2} {t1+2n} {vcm+v1/2} {t2} {vcm+v1/2} {t2+2n} {vcm+v2/2}
+ {t3} {vcm+v2/2} {t3+2n} {vcm+v3/2} {t4} {vcm+v3/2} {t4+2n} {vcm+v4/2} {t5} {vcm+v4/2} {t5+2n} {vcm+v5/2}
+ {t6} {vcm+v5/2} {t6+2n} {vcm+v6/2} {t7} {vcm+v6/2} {t7+2n} {vcm+v7/2})
VIN inns 0 PWL(0 {vcm-v1/2} {t1} {vcm-v1/2} {t1+2n} {vcm-v1/2} {t2} {vcm-v1/2} {t2+2n} {vcm-v2/2}
+ {t3} {vcm-v2/2} {t3+2n} {vcm-v3/2} {t4} {vcm-v3/2} {t4+2n} {vcm-v4/2} {t5} {vcm-v4/2} {t5+2n} {vcm-v5/2}
+ {t6} {vcm-v5/2} {t6+2n} {vcm-v6/2} {t7} {vcm-v6/2} {t7+2n} {vcm-v7/2})
RIP inps inp 100
RIN inns inn 100
XCAP inp vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCAN inn vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* CLOCK AND MODE
VCK cks 0 PULSE(0 {vdd} {start} 2n 2n {high} {period})
RCK cks clk 50
VOW ows 0 {mode*vdd}
ROW ows oneway 50


* LOADS
* q runs about 40 um to the controller (4 fF) into a flip-flop input (2 fF).
CLQ q vss 6f

.option method=gear
.save v(clk) v(vdd) i(vdd) i(vddp) v(xdut.phase) v(q)

.control
* Results are kept in variables, since every transient opens a plot of its own.
set failures = 0
set late_worst = 0
set bidirectional_worst = 0
set bidirectional_sum = 0
set oneway_sum = 0
set preamp_bidirectional = 0
set preamp_oneway = 0
set expected = ( 1 0 -1 1 0 1 0 )

* ONE TRANSIENT A MODE
* A warm-up decision comes first, then the seven inputs.
foreach mode 0 1
  alterparam mode = $mode
  reset
  tran 0.05n 8.65u
  let half = v(vdd)[0] / 2
  let pin = -v(vdd) * i(vdd)
  let ipre = i(vddp)
  let swing = abs(deriv(v(xdut.phase)))
  foreach k 1 2 3 4 5 6 7
    let t0 = 300n + $k * 1.0417u - 50n
    let t1 = t0 + 1.0417u

    * Exactly one phase-latch pulse, with no partial glitch
    meas tran travel integ swing from=$&t0 to=$&t1
    let pulses = travel / (4 * half)
    if abs(pulses - 1) > 0.25
      echo "error: $&pulses phase-latch pulses in decision $k, mode $mode"
      let count = $failures + 1
      set failures = "$&count"
    end

    * Decision
    let tq = t0 + 50n + 469n - 10n
    meas tran qlevel find v(q) at=$&tq
    let bit = qlevel gt half
    set want = $expected[$k]
    if ($want >= 0) & (bit <> $want)
      echo "error: decision $k in mode $mode is $&bit"
      let count = $failures + 1
      set failures = "$&count"
    end

    * Energy from the supply pin and from the preamp alone
    meas tran decision_energy integ pin from=$&t0 to=$&t1
    meas tran preamp_charge integ ipre from=$&t0 to=$&t1
    let preamp_energy = preamp_charge * 2 * half
    if $mode = 0
      let sum = $bidirectional_sum + decision_energy
      set bidirectional_sum = "$&sum"
      let sum = $preamp_bidirectional + preamp_energy
      set preamp_bidirectional = "$&sum"
      if decision_energy > $bidirectional_worst
        set bidirectional_worst = "$&decision_energy"
      end
    else
      let sum = $oneway_sum + decision_energy
      set oneway_sum = "$&sum"
      let sum = $preamp_oneway + preamp_energy
      set preamp_oneway = "$&sum"
    end

    * No preamp charge after the hand-over
    let handover = -1
    meas tran handover when v(xdut.phase)=$&half rise=1 from=$&t0 to=$&t1
    if handover < t0
      echo "error: no hand-over in decision $k, mode $mode"
      let count = $failures + 1
      set failures = "$&count"
      let handover = t0
    end
    let h0 = handover + 5n
    let h1 = handover + 100n
    meas tran late_charge integ ipre from=$&h0 to=$&h1
    let late_pct = 100 * abs(late_charge) / preamp_charge
    if late_pct > $late_worst
      set late_worst = "$&late_pct"
    end
    if late_pct > 3
      echo "error: preamp moves $&late_pct % of its charge after the hand-over in decision $k, mode $mode"
      let count = $failures + 1
      set failures = "$&count"
    end
  end
end

* FIGURES
* energy_fj is the worst of the seven bidirectional decisions, and the preamp ratio compares means.
let energy_fj = $bidirectional_worst * 1e15
let energy_mean_fj = $bidirectional_sum / 7 * 1e15
let oneway_energy_mean_fj = $oneway_sum / 7 * 1e15
let preamp_ratio_pct = 100 * $preamp_bidirectional / $preamp_oneway
echo "failed_checks = $failures"
echo "preamp_late_pct = $late_worst"
if $failures = 0
  echo "energy_fj = $&energy_fj"
  echo "energy_mean_fj = $&energy_mean_fj"
  echo "oneway_energy_mean_fj = $&oneway_energy_mean_fj"
  echo "preamp_ratio_pct = $&preamp_ratio_pct"
end
.endc
.end
