# Logic: frozen codes one LSB off the model

**Failure.** In the noiseless calibration case of bench `logic` the RTL's frozen code for
tap 2 was 119 where `model/lms.py` gave 118 at the same latency; the other seven codes and
the replica code matched.

**Cause.** The mean of the last 16 rotations was 118.5 LSB. The RTL rounded it half up
(adding half an LSB before the shift); the model uses numpy's `rint`, which rounds half
to even.

**Fix.** `rtl/lms.sv` rounds half to even. The case now asks for every code and the
replica code to equal the model's.
