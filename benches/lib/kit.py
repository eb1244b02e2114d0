"""Kit access for hand runs"""
import os
import re
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff/tomtapline.limits.toml")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's models and cells are found through it")
    return root


def osdi():
    return os.path.join(pdk_root(), "asap7/models/osdi/bsimcmg.osdi")


def cell_lib():
    return os.path.join(pdk_root(), "asap7/netlist/asap7sc7p5t_28_R.sp")


def corners(path=LIMITS):
    """The corners of the locked limits: name -> process, vdd, temp and the scales."""
    with open(path, "rb") as f:
        spec = tomllib.load(f)
    out = {}
    for c in spec.get("corner", []):
        out[c["name"]] = dict(process=c["process"], vdd=c["vdd"], temp=c["temp"], **c["params"])
    if not out:
        raise KitError(f"no corners in {path}")
    return out


CORNERS = corners()


def __getattr__(name):
    # PDK, OSDI and CELL_LIB are looked up when used, so that an unset PDK_ROOT fails there
    if name == "PDK":
        return pdk_root()
    if name == "OSDI":
        return osdi()
    if name == "CELL_LIB":
        return cell_lib()
    raise AttributeError(name)


def header(corner="tt", **over):
    c = dict(CORNERS[corner])
    c.update(over)
    model = os.path.join(pdk_root(), "asap7/models/ngspice", MODELS[c["process"]])
    # rshunt as in the sign-off configuration's [spice] options
    return (f"* corner {corner}\n.include {model}\n.option rshunt=1e9\n.temp {c['temp']}\n"
            f".param vdd={c['vdd']}\n.param res_scale={c['res_scale']}\n"
            f".param cap_scale={c['cap_scale']}\n.param wire_scale={c['wire_scale']}\n")


def spiceinit():
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"osdi {osdi()}\n")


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
    with open(cell_lib()) as f:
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


PARENTS = {"delay_line", "replica", "replica_clk", "tomtapline"}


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


def cloop(root=ROOT):
    """The loop capacitor of spice/cp.sp before cap_scale, in F: the one value that the
    line probe's copy of Cloop and bench offset's passive share read."""
    text = open(os.path.join(root, "spice/cp.sp")).read()
    m = re.search(r"(?im)^Cloop\s+vctrl\s+vss\s+\{([0-9.]+)f\*cap_scale\}", text)
    if not m:
        raise KitError("spice/cp.sp has no line 'Cloop vctrl vss {Nf*cap_scale}'")
    return float(m.group(1)) * 1e-15

