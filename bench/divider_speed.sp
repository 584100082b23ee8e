divider_speed: divider at 4 GHz, then its highest input frequency
.include ../ip/divider.spice
.include ../ip/refpath.spice
.param vdd=1.8
.param fin=4e9
.param edge={min(30p, 0.2/fin)}
.options method=trap

* SUPPLIES
* The loads have their own source so that i(Vdd) is the divider alone.
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* ENABLE
* en is low for the first 2 ns to measure the disabled input and current.
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})

* CLOCK
* Stands in for the I buffer output, a rail-to-rail square through 200 ohm.
Vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Rclk clk_source clk_wire 200
Cclk_wire clk_wire 0 3f ; wire 30 um
Vclk_probe clk_wire clk 0

Xdut clk en div4 div32 vdd 0 divider

* DIV4 LOAD
* The real refpath, running from a 125 MHz reference, with its outputs open.
Cdiv4_wire div4 0 10f ; wire 100 um
Vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rref ref_source ref 200
Xrefpath ref div4 vdd_load smp pulse ref_fll logic_clk vdd_load 0 refpath

* DIV32 LOAD
Cdiv32_wire div32 0 20f ; wire 200 um
Xdiv32_load1 div32 0 0 0 vdd_load vdd_load div32_q1 sky130_fd_sc_hd__dfxtp_1
Xdiv32_load2 div32 0 0 0 vdd_load vdd_load div32_q2 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* RUN AT 4 GHZ
* en rises at 2 ns and the divider is given 8 ns to settle from its random state.
tran 5p 27n 0 5p
let supply = mean(v(vdd))
let half = supply/2

* DISABLED
meas tran q_off1 integ i(Vclk_probe) from=0.75n to=0.875n
meas tran q_off2 integ i(Vclk_probe) from=1n to=1.125n
meas tran q_off3 integ i(Vclk_probe) from=1.25n to=1.375n
meas tran q_off4 integ i(Vclk_probe) from=1.5n to=1.625n
meas tran i_off avg i(Vdd) from=0.75n to=1.75n
let clk_cap_off_ff = 1e15*(q_off1 + q_off2 + q_off3 + q_off4)/(4*supply)
let i_off_ua = -1e6*i_off

* RUNNING
meas tran q_on1 integ i(Vclk_probe) from=10n to=10.125n
meas tran q_on2 integ i(Vclk_probe) from=10.25n to=10.375n
meas tran q_on3 integ i(Vclk_probe) from=10.5n to=10.625n
meas tran q_on4 integ i(Vclk_probe) from=10.75n to=10.875n
let clk_cap_ff = 1e15*(q_on1 + q_on2 + q_on3 + q_on4)/(4*supply)

meas tran t4_first when v(div4)=$&half rise=1 td=10n
meas tran t4_fall when v(div4)=$&half fall=1 td=$&t4_first
meas tran t4_ninth when v(div4)=$&half rise=9 td=10n
meas tran t32_first when v(div32)=$&half rise=1 td=10n
meas tran t32_fall when v(div32)=$&half fall=1 td=$&t32_first
meas tran t32_second when v(div32)=$&half rise=2 td=10n
meas tran i_run avg i(Vdd) from=10n to=26n
let div4_period_ns = 1e9*(t4_ninth - t4_first)/8
let div4_duty = 1e9*(t4_fall - t4_first)/div4_period_ns
let div32_period_ns = 1e9*(t32_second - t32_first)
let div32_duty = 1e9*(t32_fall - t32_first)/div32_period_ns
let i_vdd_ma = -1e3*i_run
let power_mw = supply*i_vdd_ma

print div4_period_ns div4_duty div32_period_ns div32_duty
print i_vdd_ma power_mw clk_cap_ff clk_cap_off_ff i_off_ua

* SPEED SWEEP
* Each run counts the rising edges of every stage output over 32 input periods
* after 24 periods of settling, which must be exactly 8, 4, 2 and 1. The first
* run is at 4.5 GHz and the other seven bisect. Counting edges needs no measure
* that can fail. Every tran opens a new plot, so the search state is kept in
* variables.
set half_volts = $&half
set run = 0
set low = 0
set high = 0
set ghz = 4.5
repeat 8
  let frequency = $ghz*1e9
  alterparam fin = $&frequency
  reset
  let step = 1/(50*frequency)
  let stop = 58/frequency
  tran $&step $&stop 0 $&step

  let start = 24/($ghz*1e9)
  let finish = 56/($ghz*1e9)
  let count = length(time)
  let inside = (time ge start) and (time lt finish)
  let above4 = v(div4) gt $half_volts
  let above8 = v(xdut.b_q) gt $half_volts
  let above16 = v(xdut.c_q) gt $half_volts
  let above32 = v(div32) gt $half_volts
  let window = inside[1,count-1]
  let edges4 = mean(window*((above4[1,count-1] - above4[0,count-2]) gt 0.5))*(count-1)
  let edges8 = mean(window*((above8[1,count-1] - above8[0,count-2]) gt 0.5))*(count-1)
  let edges16 = mean(window*((above16[1,count-1] - above16[0,count-2]) gt 0.5))*(count-1)
  let edges32 = mean(window*((above32[1,count-1] - above32[0,count-2]) gt 0.5))*(count-1)
  let ok = (abs(edges4 - 8) lt 0.5) and (abs(edges8 - 4) lt 0.5) and (abs(edges16 - 2) lt 0.5) and (abs(edges32 - 1) lt 0.5)
  echo sweep run $run at $ghz GHz: $&edges4 $&edges8 $&edges16 $&edges32 edges

  let low = $low
  let high = $high
  if $run = 0
    set divides_4p5ghz = $&ok
    if ok > 0.5
      let low = 4.5
      let high = 12
    else
      let low = 1
      let high = 4.5
    end
  else
    if ok > 0.5
      let low = $ghz
    else
      let high = $ghz
    end
  end
  let next = (low + high)/2
  let run_next = $run + 1
  set low = $&low
  set high = $&high
  set ghz = $&next
  set run = $&run_next
end
echo divides_4p5ghz = $divides_4p5ghz
echo fmax_ghz = $low
.endc

.end
