# Loop: a line probe at ff, 125 C read as unsettled

**Failure.** At ff with 125 C, bench loop stopped at its first line probe (band 7, fast
quarter point): "the line or its bias still moves at the release", also after three more
held cycles (`signoff sim ... loop --corner ff --at temp=125` on commit b67d642).

**Cause.** The probe's test asked vbn and vbp to move under 3 mV over the 0.1 T before the
released edge entered the line. That window held the edge's own first stage switching:
vbp fell 3.5 mV and vbn rose 2.5 mV from 30 ps after the reference edge, a kick of the
released edge, not power-up.

**Fix.** The bias window ends at the released reference edge (`settled_at_release`,
`quiet_until`; commit 9e00cc8); the probe then read band 10 from the fast rail at ff,
125 C. A test holds both cases.
