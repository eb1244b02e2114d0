# Calibration comb response: the loop gain as first written was unstable

**Failure.** The comb response G = 1 / (1 + beta(z)) with
beta(z) = K z^-L (1 - z^-1)^2 / (1 - z^-8), K > 0 and L the logic's latency (two
decisions) had closed-loop poles outside the unit circle for every K tried (0.01 to
0.5, L = 0 to 3), while the time-domain LMS in `model/lms.py` converged.

**Cause.** Per edge n the update uses x_n+1 - 2 x_n + x_n-1, which reaches one edge ahead,
and each code moves once a rotation, not `latency` decisions later. Written out, the
residual is x = d / (1 - mu z^-7 (1 - z^-1)^2 / (1 - z^-8)): in the form above K is
minus the linear step and L is 7 for any latency from one to six decisions.

**Fix.** `lms.comb` and `lms.comb_poles` take K = -mu and L = 7. A test drives the linear
per-edge recursion with a disturbance at 0.01 to 0.3 cycles per edge and matches |G|
within 1 %.
