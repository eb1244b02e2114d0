# CP: switch pairs crossing at mid-rail put 3 ps of offset on each end of the window

**Failure.** With each switch pair driven by plain complements (an inverter and a
transmission gate of the same delay), the static offset ran from -3.3 ps at vctrl 0.275 V
to +2.7 ps at 0.425 V (bench `offset`, tt, schematic).

**Cause.** A pair's common source sits only about 0.1 V from vctrl. Where the two gate
drives cross at mid-rail, both slvt switches are nearly off: the PMOS pair's source node
np rose by 87 mV, and its charge then went into vctrl when the switch into vctrl opened.
How far each pair is off at the crossing depends on vctrl, the PMOS pair more at the slow
end and the NMOS pair at the fast end.

**Fix.** Both drives of a pair are skewed so that the pair makes before it breaks: the
PMOS pair's drives fall with 4 fins and rise with 2 (they cross at 0.19-0.28 V), the NMOS
pair's the other way (0.46-0.55 V). Offsets then: +0.5 to +0.7 ps at tt, -0.6 to 0.0 ps
at ss, +0.5 to +0.7 ps at ff (bench `offset`). Cdump went from 40 to 100 fF, because
outside the overlap only one source feeds the dump node and it sagged 16 mV in a pulse.

**Tried and dropped** (records in `doc/attempts/pfd-cp-offset.md`): nested dump drives
from NOR and NAND gates (the dump switch's pulse became a runt in the later, short pulse
and the current split); a NOR-gated dn path with the same stage count as the up path
(offset -2.5 ps at ss against +1.3 ps at ff); four NMOS switches with one drive design
(the up pair runs short of overdrive at the fast end: up to +4.7 ps at ss).
