reset_start: QVCO and outputs starting together with the bias after reset
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/outbuf.spice
.include ../ip/divider.spice
.include ../ip/refpath.spice
.include ../ip/sspd.spice
.include ../ip/sspump.spice
.include ../ip/loopfilter.spice
.include ../ip/fll.spice
.include ../ip/bias.spice
.include ../ip/qvco.spice
.include ../ip/vctrl_window.spice
.include ../ip/boxqlock.spice

* The whole top level's operating point fails gmin stepping at ss and -40 C.
* Source stepping, with a 1 Tohm shunt on every node, converges.
.options method=trap rshunt=1e12 noopiter gminsteps=0

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL AFTER RESET
* ctrl raises bias_en as it leaves IDLE and vco_en, div_en and preset two reference
* cycles later, with the bank at START's code 32. Sampler, pump and helper stay off.
vbias bias_src 0 pwl(0 0 2n 0 2.1n {vdd})
vvco vco_src 0 pwl(0 0 18n 0 18.1n {vdd})
voff off_src 0 0
ron_bias bias_src bias_en 1k
ron_vco vco_src vco_en 1k
ron_div vco_src div_en 1k
ron_preset vco_src preset 1k
roff_ss off_src ss_en 1k
roff_pump off_src pump_en 1k
roff_fll off_src fll_en 1k
roff_clear off_src fll_clear 1k
vref_src ref_src 0 0
rref ref_src ref 200

* BANK CODE 32
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
rlo off_src lo 1k

* IP
xtop ref i ib q qb lo lo lo lo lo hi bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok vctrl_high vctrl_low div32 clk vctrl vdd 0 boxqlock
cl_i i 0 100f
cl_ib ib 0 100f
cl_q q 0 100f
cl_qb qb 0 100f

* NOISE
* A noiseless core stays at its balance point. A 2 uA, 50 ps pulse into one tap every 20 ns
* stands for the noise that starts it, far below output_edges' 2 mA kick.
ikick xtop.ti_p 0 pulse(0 2u 20n 10p 10p 30p 20n)

.save v(i) v(vdd) v(xtop.xqvco.i_p) v(xtop.xqvco.i_n)

.control
set num_threads=1

* Figures live in the constant plot, so every one is set before the run.
let t_en = 18e-9
let t_final = t_en + 1500e-9
let t_check = t_en + 100e-9
let period = 0
let tank_ghz = 0
let tank_rises = 0
let run_from = -1
let run_cycles = 0
let i_run_ns = -1
let finished = 0

* RUN TO EACH CHECK
* The transient stops every 20 ns from 100 ns after vco_en. At each stop, i runs from
* the earliest rise past 90 % of vdd after which every rise follows the one before
* within 1.5 tank periods, with a fall past 10 % of vdd between them, up to a rise
* within 1.5 periods of the stop. The run ends once that holds for 32 periods.
stop when time > $&t_check
tran 20p 1518n 0 20p
while finished eq 0
  let t = time
  let n = length(t)
  let t_end = t[n-1]
  let w = vector(1)
  let w = v(i)
  let vt = vector(1)
  let vt = v(xtop.xqvco.i_p) - v(xtop.xqvco.i_n)
  let supply = vector(1)
  let supply = v(vdd)
  if (length(w) ne n) or (length(vt) ne n) or (length(supply) ne n) or (n lt 100)
    echo "error: no i, tank or supply waveform"
    quit 1
  end
  let vdd_end = supply[n-1]

  * tank period over the last 4 ns, from its rising zero crossings
  let late = t[1,n-1] ge (t_end - 4e-9)
  let up = late*((vt[1,n-1] ge 0) gt (vt[0,n-2] ge 0))
  let tank_rises = mean(up)*(n-1)
  let period = 0
  if tank_rises ge 3
    let t_up = up*t[1,n-1]
    let first_up = vecmin(t_up + (1 - up))
    let period = (vecmax(t_up) - first_up)/(tank_rises - 1)
  end

  * chain of i's rises, read back from the stop
  let run_from = -1
  let run_cycles = 0
  if period gt 0
    let above = w ge 0.9*vdd_end
    let below = w le 0.1*vdd_end
    let k = n - 1
    let later = t_end
    let seen_low = 1
    let chained = 1
    while chained
      if later - t[k] gt 1.5*period
        let chained = 0
      else
        if below[k]
          let seen_low = 1
        end
        if above[k] gt above[k-1]
          if seen_low
            let run_from = t[k]
            let later = t[k]
            let seen_low = 0
          else
            let chained = 0
          end
        end
      end
      let k = k - 1
      if k lt 1
        let chained = 0
      end
    end
    if run_from gt 0
      let run_cycles = (t_end - run_from)/period
    end
  end

  if run_cycles ge 32
    let i_run_ns = (run_from - t_en)*1e9
    let finished = 1
  else
    if t_end ge t_final - 1e-12
      let finished = 1
    else
      let t_check = t_check + 20e-9
      delete all
      stop when time > $&t_check
      resume
    end
  end
end

if period gt 0
  let tank_ghz = 1e-9/period
end
if i_run_ns lt 0
  * i does not run by the end, so the whole run is the figure, and fails the row.
  let i_run_ns = (t_final - t_en)*1e9
  echo "i does not toggle every tank cycle within 1500 ns of vco_en"
end
print tank_ghz run_cycles i_run_ns
.endc
.end
