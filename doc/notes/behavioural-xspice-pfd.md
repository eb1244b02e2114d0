# The behavioural PFD of XSPICE flip-flops stalled the lock run

**Seen in:** the first behavioural lock run (`benches/loop.py --corner tt --behavioural
all`), 2026-12-20.

**Symptom:** the 64 ns lock transient never finished: 17 ns took 3 s, 18 ns did not end
in 20 s, with the time step collapsing near a reference edge. With the PFD replaced by
resistors the same deck ran 24 ns in 3 s, and with a 3 ps or 5 ps largest step instead
of 2 ps the XSPICE deck ran through, so the stall sat in the event-driven flip-flops and
bridges (d_dff, adc_bridge, dac_bridge) meeting the analog breakpoints.

**Cause:** not traced inside ngspice; the XSPICE PFD was the only element whose removal
cleared it, and a step-size change moved it.

**Fix:** the behavioural PFD is written with analog state nodes (B sources into small
capacitors, edge pulses from an RC-delayed copy), with the same start control and a 30 ps
reset delay (benches/behavioural/pfd.sp). Only the behavioural stand-in changed; the
transistor PFD uses kit flip-flops.
