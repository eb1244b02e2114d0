"""Kit facts shared by the bench scripts: model paths, the corner header, and the kit's
standard cells converted for ngspice's OSDI BSIM-CMG (device names must start with N, and
the OSDI model takes nfin and l, not W).

Used by hand-run block decks (benches/blocks/run.py). Sign-off benches get the same
things from $SIGNOFF_HEADER and $SIGNOFF_NETLIST instead.
"""
import os
import re

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
OSDI = os.path.join(PDK, "asap7/models/osdi/bsimcmg.osdi")
CELL_LIB = os.path.join(PDK, "asap7/netlist/asap7sc7p5t_28_R.sp")

# The corners of the locked limits (Tomtapline specification, supply and temperature).
CORNERS = {
    "tt": dict(vdd=0.70, temp=25, res_scale=1.0, cap_scale=1.0, wire_scale=1.0),
    "ss": dict(vdd=0.665, temp=125, res_scale=1.2, cap_scale=1.2, wire_scale=1.0),
    "ff": dict(vdd=0.735, temp=-40, res_scale=0.8, cap_scale=0.8, wire_scale=1.0),
}


def header(corner="tt", **over):
    c = dict(CORNERS[corner])
    c.update(over)
    model = os.path.join(PDK, "asap7/models/ngspice", MODELS[corner])
    # rshunt as in the sign-off configuration's [spice] options
    return (f"* corner {corner}\n.include {model}\n.option rshunt=1e9\n.temp {c['temp']}\n"
            f".param vdd={c['vdd']}\n.param res_scale={c['res_scale']}\n"
            f".param cap_scale={c['cap_scale']}\n.param wire_scale={c['wire_scale']}\n")


def spiceinit():
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"osdi {OSDI}\n")


def _subckts(text):
    """Map each subcircuit name to its text, from a kit netlist."""
    out, name, buf = {}, None, []
    text = re.sub(r"\n\+", " ", text)  # join continuation lines
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name, buf = line.split()[1], [line]
        elif name is not None:
            buf.append(line)
            if low.startswith(".ends"):
                out[name] = "\n".join(buf) + "\n"
                name = None
    return out


def kit_cells(names):
    """The named kit cells and the parasitic subcircuits they call, converted."""
    with open(CELL_LIB) as f:
        lib = _subckts(f.read())
    done, order = set(), []

    def visit(n):
        if n in done:
            return
        done.add(n)
        body = lib[n]
        for line in body.splitlines():
            words = line.split()
            if line[:1] in "xX" and len(words) > 1 and words[-1] in lib:
                visit(words[-1])
        order.append(n)

    for n in names:
        visit(n)
    text = "".join(lib[n] for n in order)
    text = re.sub(r"(?m)^M(\S+)", r"NM\1", text)
    text = re.sub(r"\s[Ww]=\S+", "", text)
    return text


PARENTS = {"delay_line", "replica", "tomtapline"}


def leaf_netlist(root, kit_names=()):
    """Every leaf block in spice/ and the named kit cells, as one netlist text (what
    $SIGNOFF_NETLIST holds in a sign-off run), for hand runs at a corner."""
    import glob
    parts = []
    for path in sorted(glob.glob(os.path.join(root, "spice/*.sp"))):
        if os.path.basename(path)[:-3] not in PARENTS:
            parts.append(open(path).read())
    if kit_names:
        parts.append(kit_cells(kit_names))
    return "\n".join(parts)


def drop_subckt(netlist, name):
    """The netlist without the subcircuit `name` (for swapping in a behavioural block)."""
    return re.sub(r"(?ims)^\.subckt\s+%s\s.*?^\.ends\b[^\n]*\n?" % re.escape(name), "", netlist)
