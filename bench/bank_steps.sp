bank_steps: differential capacitance of every code of the drawn bank at 4 GHz
.param code=0 vcm=0.53

* SUPPLY
Vdd vdd 0 {vdd}

* TANK NODES
* Both sides sit at the tank's mean level while it runs (0.53 V at tt) and swing in antiphase.
Vp p 0 dc {vcm} ac 0.5
Vn n 0 dc {vcm} ac 0.5 180

* BANK CODE
Vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb5 b5 0 {vdd*floor(code/32)}

Xbank p n b0 b1 b2 b3 b4 b5 vdd 0 bank

.control
set num_threads=1
set nobreak

* EVERY CODE
let c_diff_ff = vector(64)*0
let index = 0
while index < 64
  alterparam code = $&index
  reset
  ac lin 1 4e9 4e9
  let const.c_diff_ff[index] = imag(-i(vp))/(2*pi*4e9)*1e15
  let index = index + 1
end

* tools/bank_dnl.py reads the table and gives the steps' spread.
setplot const
print c_diff_ff > bank_steps.txt
let c_code0_ff = c_diff_ff[0]
let c_code63_ff = c_diff_ff[63]
print c_code0_ff c_code63_ff
.endc
.end
