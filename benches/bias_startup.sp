bias start-up after PD release and after a slow supply ramp
.include ../cells/bias.spice
.include ../cells/preamp.spice

* release case
vdda vdda 0 {vdd}
vpda pdasrc 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
rpda pdasrc pda 50
xbiasa pda nbiasa vdda 0 bias
vsensea vdda vddpa 0
vinpa inpa 0 {vcm}
rinpa inpa ina 100
xprea ina ina outpa outna nbiasa vddpa 0 preamp

* ramp case
vddb vddb 0 pwl(0 0 10u {vdd})
vpdb pdbsrc 0 0
rpdb pdbsrc pdb 50
xbiasb pdb nbiasb vddb 0 bias
vsenseb vddb vddpb 0
vinpb inpb 0 {vcm}
rinpb inpb inb 100
xpreb inb inb outpb outnb nbiasb vddpb 0 preamp

.save i(vsensea) i(vsenseb) i(vdda)
.tran 5n 13u 0 5n

.control
run
let ia = i(vsensea)
let ib = i(vsenseb)
meas tran ifin_a find i(vsensea) at=12.9u
meas tran ifin_b find i(vsenseb) at=12.9u
meas tran istart_b find i(vsenseb) at=10u
meas tran pd_supply avg i(vdda) from=0.5u to=1u

* settling to 5%
let erra = abs(ia/ifin_a - 1)
let errb = abs(ib/ifin_b - 1)
let lasta = vecmax((erra gt 0.05) * (time gt 1u) * time)
let lastb = vecmax((errb gt 0.05) * (time gt 10u) * time)
let settle_a = (lasta - 1u) * 1e6
let settle_b = (lastb - 10u) * 1e6
if settle_a < 0
  let settle_a = 0
end
if settle_b < 0
  let settle_b = 0
end

* a branch that never started, or sits under half its current when the supply is final, fails
if ifin_a < 2e-6
  let settle_a = 99
end
if ifin_b < 0.5 * ifin_a
  let settle_b = 99
end
if istart_b < 0.5 * ifin_b
  if settle_b < 0.001
    let settle_b = 99
  end
end

let settle_release_us = settle_a
let settle_ramp_us = settle_b
let settle_us = settle_a
if settle_b > settle_a
  let settle_us = settle_b
end
let final_ua = ifin_a * 1e6
let pd_current_ua = -pd_supply * 1e6
print settle_release_us settle_ramp_us settle_us final_ua pd_current_ua
rusage time
quit
.endc
.end
