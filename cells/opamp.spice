* the common-mode sense sits apart from the amplifier so that a loop probe at the outputs
* breaks the common-mode loop too
.subckt opamp inp inn outp outn vcm ib vdd vss
xcore inp inn outp outn sense vcm ib vdd vss opamp_core
xsense outp outn sense vss opamp_sense
.ends opamp
