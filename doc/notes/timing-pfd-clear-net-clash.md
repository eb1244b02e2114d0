# PFD: slip never set (two drivers on one net)

**Failure.** In the pfd deck the slip flag stayed low even for 304 ps pulses (phase
offset 200 ps), and the up/dn overlap came out longer than the gates explained.

**Cause.** The inverted slip clear (NOT clr) and the UP/DN flops' clear were both named
`clrn`: the INVx1 for clr fought the clear gate. With clr low it held `clrn` high, so
the slip flop was held in reset by the wrong signal, and the PFD clear edge was slowed.
ngspice does not warn about two outputs on one net.

**Fix.** The slip clear is its own net, `sclrn`. After the fix the slip flag sets for
pulses of 141.5 ps and more and not for 131 ps and less (tt, pfd deck). Check: every
kit-cell output net in a block file has exactly one driver (grep the output column).
