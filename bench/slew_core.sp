slew buffer midpoint range on the drawn core
* Netlists: slew_buffer and cap_bank as signoff supplies them, extracted from their layouts in
* signoff/core.toml. The complementary pulses on in and inb stand in for the level shifter's
* outputs, with edges and a source resistance like its own. Measures the b_fix midpoint delay from
* in at slew codes 0 and 15, on both edges.

.param vdd=1.8 vdd5=5.0
.param scode=0 ccode=14

.include ../netlist/slew_buffer.spice
.include ../netlist/cap_bank.spice

* supplies and bias
vdd VDD 0 {vdd}
vdd5 VDD5 0 {vdd5}
ibias VDD i_slew 10u

* level shifter outputs, 2 MHz at 40 % duty
vin in_src 0 pulse(0 {vdd5} 20n 300p 300p 199.7n 500n)
vinb inb_src 0 pulse({vdd5} 0 20n 300p 300p 199.7n 500n)
rin in_src in 300
rinb inb_src inb 300

* static codes, half steps off
vs3 s3 0 {vdd*(floor(scode/8)-2*floor(scode/16))}
vs2 s2 0 {vdd*(floor(scode/4)-2*floor(scode/8))}
vs1 s1 0 {vdd*(floor(scode/2)-2*floor(scode/4))}
vs0 s0 0 {vdd*(scode-2*floor(scode/2))}
vc4 c4 0 {vdd*(floor(ccode/16)-2*floor(ccode/32))}
vc3 c3 0 {vdd*(floor(ccode/8)-2*floor(ccode/16))}
vc2 c2 0 {vdd*(floor(ccode/4)-2*floor(ccode/8))}
vc1 c1 0 {vdd*(floor(ccode/2)-2*floor(ccode/4))}
vc0 c0 0 {vdd*(ccode-2*floor(ccode/2))}
vlow low 0 0
ven en 0 {vdd}
rs3 s3 di_scode3 1k
rs2 s2 di_scode2 1k
rs1 s1 di_scode1 1k
rs0 s0 di_scode0 1k
rsh low di_shalf 1k
rc4 c4 di_ccode4 1k
rc3 c3 di_ccode3 1k
rc2 c2 di_ccode2 1k
rc1 c1 di_ccode1 1k
rc0 c0 di_ccode0 1k
rch en di_chalf 1k
ren en di_cp_en 1k

xsb in inb di_scode3 di_scode2 di_scode1 di_scode0 di_shalf di_ccode4 di_ccode3 di_ccode2
+ di_ccode1 di_ccode0 di_chalf di_cp_en i_slew b_fix b_half b4 b3 b2 b1 b0 VDD VDD5 0 slew_buffer
xcb PIN b_fix b_half b4 b3 b2 b1 b0 0 cap_bank

* pin network
vpull pull 0 5
rpull pull PIN 2k
cpin PIN 0 100p
csub PIN 0 11p

.save v(in) v(b_fix) v(VDD5)
.option klu

.control
set num_threads=1
let rise = vector(2)*0 - 1
let fall = vector(2)*0 - 1

foreach run 0 1
  if $run = 0
    alterparam scode = 0
  else
    alterparam scode = 15
  end
  reset
  tran 20p 250n 0 30p
  let h5 = v(VDD5)[0]/2
  let tf = -1
  let tr = -1
  meas tran tf trig v(in) val=$&h5 rise=1 targ v(b_fix) val=$&h5 fall=1
  meas tran tr trig v(in) val=$&h5 fall=1 targ v(b_fix) val=$&h5 rise=1
  let fall[$run] = tf
  let rise[$run] = tr
  destroy
end

setplot const
* a missing edge leaves its figure unprinted, so the row fails
if vecmin(rise) > 0
  if vecmin(fall) > 0
    let x = (rise[0] - rise[1])*1e9
    echo "range_rise_ns = $&x"
    let x = (fall[0] - fall[1])*1e9
    echo "range_fall_ns = $&x"
    let x = (rise[0] + fall[0] - rise[1] - fall[1])/2*1e9
    echo "range_ns = $&x"
  end
end
.endc
.end
