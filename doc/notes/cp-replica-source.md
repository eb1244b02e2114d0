# CP: the replica-biased source and its headroom

**Failure.** The up current came from a PMOS unit on bias's icp_p: Iup - Idn ran from
+17 % to -62 % of their mean over 0.20-0.50 V (tt, band 0, DC, schematic). The earlier
replica-biased form (`doc/attempts/cp-replica-bias.sp`, an rvt source of 4 fins) matched
at band 15 but not at band 0: -10 % at 0.425 V tt, -20 % at ss.

**Cause.** At band 0 and the fast end the source must give 36 uA with vdd - vctrl of only
0.28 V; 4 rvt fins needed Vsg near 0.6 V, so vpg sat below the replica amp's output floor
(its NMOS pair's tail node, about vctrl - 0.25 V), and the amp lost its gain.

**Fix.** The up source and its replica are pmos_lvt nfin=12 l=42n: Vsg is about 0.4 V at
36 uA, so vpg sits at about 0.34 V (tt and ss), where both halves of the amp work. The replica path (source,
an always-on copy of each switch, the NMOS unit) meets at rx, and the amp drives vpg
until rx equals vctrl. Over 0.275-0.425 V at bands 0 and 15 the currents now match within
0.42 % at tt, 1.49 % at ss and 0.27 % at ff (bench `offset`, DC). Icp at 0.35 V, tt:
32.10 uA at band 0 and 12.60 uA at band 15, set by the NMOS unit as before; the up
current, 25.4 and 14.0 uA before, now equals it. Device capacitance on vctrl, bias's
inputs included: 1.1 fF (bench `offset`, AC at 100 MHz), against 50 fF allowed.
