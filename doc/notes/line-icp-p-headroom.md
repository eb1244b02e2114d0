# Bias: a plain copy of icp_n could not make icp_p

**Seen** (2026-12-20, schematic, DC run of `spice/bias.sp` with cp's two current units,
drains at 0.35 V, tt 25 C): with icp_p made the obvious way (an nmos_rvt nfin=2 l=42n
copy of the icp_n unit feeding a pmos_rvt nfin=2 l=42n diode), the PMOS unit sourced
20 uA where the NMOS unit sank 35 uA (band 0, vctrl 0.5 V).

**Cause.** cp's PMOS unit is pmos_rvt nfin=2 l=42n; at the ~22 uA the loop needs (beta ~0.11
with the line's K_DL ~2.4 ns/V and Cloop 500 fF) it needs Vsg ~0.60 V
(gmid_tt.csv pmos_rvt nfin=2 l=42n vds=0.35 vgs=0.60: 22.7 uA). The diode that makes
icp_p therefore sits ~0.1 V above vss, and an rvt copy device feeding it is in triode.

**Fix.** icp_p comes from its own PMOS bank of the same law (6 fixed fins plus k switched
fins, unit pmos_rvt l=42n), fed from the V-to-I through an nmos_slvt mirror at low
current density, which stays saturated at 0.1 V (36/30 fins to make up for its drain
voltage). The two units then agree within ~6 % around the middle bands at tt, but they
part by up to -20 % (band 0, the PMOS unit short) and +16 % (band 15); at ss 125 C band 0
the PMOS unit gives 16.3 uA against the NMOS unit's 21.4 uA (bands bench logs). Open: cp's PMOS unit has
almost no headroom at ss (0.665 V); an lvt or a two-unit (nfin=4) PMOS source in cp,
with the bias's PMOS bank changed to match, would remove the problem. That is cp's and
the README's interface, not changed here.
