# ngspice runs for the benches
import os
import pathlib
import re
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"

# Corner values for design runs outside signoff. The locked limits file is the
# authority; signoff passes these same values through SIGNOFF_HEADER.
CORNERS = {
    "tt": dict(model="TT", vdd=0.70, temp=25, vdd_lane=0.70, rscale=1.0, cscale=1.0,
               cwire=0.15e-15, vt_sigma_fin=0.020),
    "ss": dict(model="SS", vdd=0.665, temp=105, vdd_lane=0.665, rscale=1.15, cscale=1.15,
               cwire=0.15e-15, vt_sigma_fin=0.020),
    "ss_cold": dict(model="SS", vdd=0.665, temp=-20, vdd_lane=0.665, rscale=1.15, cscale=1.15,
                    cwire=0.15e-15, vt_sigma_fin=0.020),
    "ss_lowrc": dict(model="SS", vdd=0.735, temp=105, vdd_lane=0.735, rscale=0.85, cscale=0.85,
                     cwire=0.15e-15, vt_sigma_fin=0.020),
    "ff_hot": dict(model="FF", vdd=0.735, temp=105, vdd_lane=0.735, rscale=0.85, cscale=0.85,
                   cwire=0.15e-15, vt_sigma_fin=0.020),
    # The fast corner before the five, no longer signed off. The logic bench's parameter
    # set params_ff.txt comes from it.
    "ff": dict(model="FF", vdd=0.735, temp=-20, vdd_lane=0.735, rscale=0.85, cscale=0.85,
               cwire=0.15e-15, vt_sigma_fin=0.020),
}

# Messages that void a run even when ngspice exits with 0
FATAL = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"^\s*Error\b", re.M),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"^\s*fatal", re.I | re.M),
    re.compile(r"operating point could not be simulated", re.I),
    re.compile(r"transient op failed", re.I),
    # An initial condition on a misspelt node is dropped with only a warning, and the run
    # then starts from another state than the bench believes
    re.compile(r"IC on non-existent node", re.I),
]


class SimError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def param(name):
    """Corner parameter as a float, from signoff's environment or the design table."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value not in (None, ""):
        return float(value)
    return float(CORNERS[corner_name()][name])


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = os.path.join("build", "design", corner_name())
    path = pathlib.Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def header_lines():
    """The corner header: signoff's file inside sign-off, the design table outside."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        if not os.path.isfile(header):
            raise SimError(f"SIGNOFF_HEADER {header} is missing")
        return [f".include {header}"]
    # Take temperature, supplies and passives from the SIGNOFF_* environment where it is
    # set, so that a design run can be made at a crossing of the corners' ranges
    c = CORNERS[corner_name()]
    names = ("vdd_lane", "rscale", "cscale", "cwire", "vt_sigma_fin")
    return [
        f"* {corner_name()} temp={param('temp'):g} vdd={param('vdd'):g} "
        + " ".join(f"{k}={param(k):g}" for k in names),
        f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{c['model']}.pm",
        f".temp {param('temp'):g}",
        f".param vdd={param('vdd'):g}",
        *[f".param {k}={param(k):g}" for k in names],
    ]


def netlist_lines(files):
    """The blocks: signoff's cell netlist inside sign-off, the project's files outside."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if not os.path.isfile(netlist):
            raise SimError(f"SIGNOFF_NETLIST {netlist} is missing")
        return [f".include {netlist}"]
    root = pathlib.Path(__file__).resolve().parent.parent
    return [f".include {root / f}" for f in files]


def write_spiceinit(folder):
    text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" f"osdi {OSDI}\n"
    (folder / ".spiceinit").write_text(text)


def run(folder, name, deck, expect=()):
    """Run one deck in batch mode; return the log. Raise on any failure or missing output."""
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    for f in expect:
        (folder / f).unlink(missing_ok=True)
    print(f"ngspice {name} at {corner_name()}", flush=True)
    proc = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                          cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += proc.stdout
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}\n{tail(log)}")
    check_log(name, log)
    for f in expect:
        p = folder / f
        if not p.exists() or p.stat().st_size == 0:
            raise SimError(f"{name}: expected output {f} was not written\n{tail(log)}")
    return log


def check_log(name, log):
    """Raise on any message that voids a run, whatever ngspice's exit code was."""
    for pattern in FATAL:
        m = pattern.search(log)
        if m:
            raise SimError(f"{name}: ngspice reported '{m.group(0).strip()}'\n{tail(log)}")


def tail(text, lines=30):
    return "\n".join(text.splitlines()[-lines:])


def measures(log, names):
    """Values of .meas results; a failed or missing measure raises."""
    out = {}
    for n in names:
        m = re.search(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not m:
            raise SimError(f"measure {n} failed or is missing")
        out[n] = float(m.group(1))
    return out


def cpu_seconds(log):
    m = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not m:
        raise SimError("ngspice printed no analysis time")
    return float(m.group(1))


def iterations(log):
    m = re.search(r"Transient iterations\s*=\s*(\d+)", log)
    return int(m.group(1)) if m else None
