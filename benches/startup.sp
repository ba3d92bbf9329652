startup: output common modes, vcm and the hold node after a supply ramp, from outputs held at a rail and from a slow ramp
* KLU, ngspice's sparse solver for larger circuits: on the drawn banks' extraction a whole-circuit
* transient took a third less CPU time with it, its figures unchanged within 0.02 %
.option klu
.include cells/sundew.spice
.include cells/filter.spice
.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/replica.spice
.include cells/opamp.spice
.include cells/drivers.spice
.param ramp=10u hold_high=1 hold_on=1

* supply, reference, bias current and logic levels ramp together
vsup vsup 0 pwl 0 0 {ramp} {vdd}
rsup vsup vdd 0.5
bref vref_src 0 v = v(vsup) * 1.2 / {vdd}
rref vref_src vref 100
bib 0 ibias i = 2u * v(vsup) / {vdd}
rib ibias 0 100meg
rhi vsup logic_hi 1k
rlo 0 logic_lo 1k

* calibration enabled, replica in reset, code 13 on both buses
xdut inp inn outp outn vcm ibias vref logic_hi logic_hi logic_lo q
+ logic_lo logic_hi logic_hi logic_lo logic_hi logic_lo logic_hi logic_hi logic_lo logic_hi vdd 0 sundew
ecm vcm_copy 0 vcm 0 1
rinp vcm_copy inp 1k
rinn vcm_copy inn 1k
cloadp outp 0 2p
cloadn outn 0 2p

* every op-amp output held at a rail through 100 Ohm until the supply reaches 90 %
vhold hold 0 pwl 0 {hold_on} {0.9*ramp} {hold_on} {0.9*ramp+10n} 0
.model hold_switch sw vt=0.5 vh=0.01 ron=100 roff=1e12
s1 xdut.xfilt.midp rail hold 0 hold_switch
s2 xdut.xfilt.midn rail hold 0 hold_switch
s3 outp rail hold 0 hold_switch
s4 outn rail hold 0 hold_switch
s5 xdut.rep_outp rail hold 0 hold_switch
s6 xdut.rep_outn rail hold 0 hold_switch
brail rail 0 v = {hold_high} * v(vsup)

.control
set wr_singlescale
save v(xdut.xfilt.midp) v(xdut.xfilt.midn) v(outp) v(outn) v(xdut.rep_outp) v(xdut.rep_outn) v(vcm) v(xdut.hold) v(vsup)
foreach case 1 2 3
  if $case = 2
    alterparam hold_high = 0
    reset
  end
  if $case = 3
    alterparam hold_on = 0
    alterparam ramp = 100u
    reset
    tran 20n 150u 0 50n
  else
    tran 20n 60u 0 50n
  end
  let e1 = abs((v(xdut.xfilt.midp) + v(xdut.xfilt.midn)) / 2 - v(vcm))
  let e2 = abs((v(outp) + v(outn)) / 2 - v(vcm))
  let e3 = abs((v(xdut.rep_outp) + v(xdut.rep_outn)) / 2 - v(vcm))
  let e12 = (e1 + e2 + abs(e1 - e2)) / 2
  let err = (e12 + e3 + abs(e12 - e3)) / 2
  let supply = v(vsup)
  let vcm_level = v(vcm)
  let hold_level = v(xdut.hold)
  wrdata startup_{$case}.txt supply err vcm_level hold_level
end
.endc
.end
