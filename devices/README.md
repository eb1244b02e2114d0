# Device model build

The project's build of the kit's FinFET model: ASAP7's BSIM-CMG 111.0 Verilog-A
(`$PDK_ROOT/asap7/bsimcmg/bsimcmg.va` and its includes) with Newton limiting added,
compiled by OpenVAF into `build/osdi/bsimcmg.osdi`. It derives from the kit's model and
stays the kit's device: the same equations, parameters and model cards; only the voltages
that Newton's iterates feed to the model are limited, as SPICE's own MOSFETs do.

| file | what |
|---|---|
| `bsimcmg-limit.patch` | the change to the kit's source (unified diff of three includes) |
| `build.sh` | copies the kit's source beside the output, applies the patch, runs OpenVAF |
| `compare.py` | DC I-V and a transient of the build against the kit's compiled model |

Build (needs `PDK_ROOT`, `openvaf` and `patch`):

    sh devices/build.sh                 # build/osdi/bsimcmg.osdi
    python3 devices/compare.py          # the comparison; exits 1 past its tolerance

No copy of the kit's Verilog-A is kept here: the build reads it from `$PDK_ROOT` each time.

## The patch

The kit's model evaluates `vgs`, `vds`, `vgd`, the two junction voltages and `vge` from
raw branch voltages, with no `$limit`, so ngspice's OSDI interface limits nothing for it.
The patch reads them through `$limit`, in the device's own polarity (nmos `V(gi,si)`,
pmos `V(si,gi)`):

- `fetlim` (threshold 0.25 V) on the gate to source and gate to drain voltages; the
  drain to source voltage is their difference;
- `pnjlim` (the thermal voltage, critical voltage 0.6 V) on the bulk to source and bulk
  to drain junctions; `vge` is the limited `vgs` less the limited `ves`.

`limvds` is not used: on a reverse-biased device it holds `vds` at -0.5 V, so every
iteration reports a limited voltage and Newton never converges (the first build of the
patch had it, and lost the first time point of the whole deck). A `$limit` may not sit
in a condition that is not constant, so the polarity test reads the model parameter
`TYPE`, not the computed `devsign`.

OpenVAF adds each limited voltage's correction to the right-hand side, so a converged
point is the kit model's point: limiting changes the path of Newton's iterates, not where
they end, to the rounding of the solution (1.5 pA at most in the DC comparison, where the
kit's model differs from itself by 1.0 pA with its drain sweep reversed).

## Loading it

No bench loads this build now: bench loop runs at a 5 ps largest step with the kit's
model, where the larger step the build allows saves little (`doc/notes/device-limiting.md`).

ngspice keeps the first OSDI module of a name it loads: with the kit's `bsimcmg.osdi`
loaded first and this build second (both are module `bsimcmg_va`), every device runs the
kit's model, silently, and the other order runs this build. The sign-off configuration's
`[spice] osdi` list is loaded after the kit's model, so it cannot bring this build in.
ngspice reads one start-up file, `.spiceinit` in the run's folder before the one in
`SPICE_USERINIT_DIR`; a run that is to use this build loads it there, in place of the
kit's model.

`tests/test_device_limiting.py` builds it into a temporary folder and runs the
comparison (about 15 s).
