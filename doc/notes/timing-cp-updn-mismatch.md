# CP: up/dn current mismatch from the unit devices at 0.7 V

**Failure.** With the prescribed units (nmos_rvt / pmos_rvt nfin=2 l=42n, gates icp_n /
icp_p from diode-connected units at Icp = 20 uA), the currents steered into vctrl part
with vctrl: Iup - Idn is +11 % at 0.20 V, -7.8 % at 0.35 V, -32 % at 0.50 V (cp deck,
tt, schematic). The loop settles where the net charge per cycle is zero, so the static
phase offset is about the pfd's up/dn overlap (73 ps) times the mismatch: about 6 ps at
0.35 V and 23 ps at 0.50 V, against the 5 ps lock-error budget.

**Cause.** Channel-length modulation: the diode-connected reference units sit at
|Vds| = |Vgs| (0.51 V N, 0.56 V P at 20 uA), the cp units at Vds ~ vctrl (N) and
Vsd ~ vdd - vctrl (P), less the switch drop; the PMOS unit has the larger overdrive and
loses more (15.3 uA at Vsd 0.2 V against 20.7 uA at 0.7 V). At 0.7 V there is no
headroom for a cascode over the 0.20-0.50 V window.

**Tried: a replica in cp** (`doc/attempts/cp-replica-bias.sp`, not in use). A copy of
the up path and the dn path meets at `rx`, and an amp of two 5-transistor OTAs drives the
PMOS source's gate until `rx` = vctrl; PMOS source nfin 4. cp block deck at tt, Icp 20 uA
(schematic): Iup - Idn = -1.2 % at 0.20 V, -0.6 % at 0.35 V, -9.6 % at 0.50 V, and the net
charge per cycle at zero phase error fell from -0.16 to -0.025 fC at 0.35 V. But in the
whole loop (bench loop's deck by hand, tt, band 5, 44 cycles) the line settled 13 ps early
(-13.3 ps at cycle 44, still moving by 0.1 ps a cycle), where the first-cut cp settled at
-2.4 ps: with the DC currents equal, a pulse-level imbalance of the PFD and cp together
(about 18 % more charge per up pulse than per dn pulse at the 73 ps overlap) shows. The
first-cut cp stays in use, and its lock at tt meets the limit by that imbalance and its
DC mismatch partly cancelling at that lock point; at other lock points and corners they
need not.

**Resolved.** The pulse-level imbalance came from the PFD's inputs: t8's slow edge set
the DN flop late (`timing-pfd-input-edges.md`). With the input squarers, the gated
outputs (`timing-pfd-overlap-gate.md`) and the make-before-break switch drives
(`timing-cp-switch-crossing.md`), the replica-biased cp is back in use with a larger
source (`cp-replica-source.md`); bench `offset` measures the whole.
