# Pump, filter and bias checks at one corner
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402
import pump_charge  # noqa: E402
from measure import load_wrdata, MeasureError  # noqa: E402
import cp_figures as fig  # noqa: E402

ROOT = HERE.parent.parent
FILES = ["spice/bias.sp", "spice/cp.sp", "spice/lpf.sp"]
CODE = 14
# every bit alone, their sums, and full scale
CODES = [1, 2, 3, 4, 7, 8, 14, 16, 21, 28, 31]
WINDOW = (0.20, 0.45)
VPRE = 0.325

# targets from the block table
LIMITS = {
    "mismatch_max_pct": 2.0,
    "linearity_max_pct": 3.0,
    "replica_pm_min_deg": 60.0,
    "bias_start_ns": 100.0,
    "bias_ramp_start_ns": 100.0,
    "preset_settle_ns": 150.0,
    "hold_r_ohm": 140.0,
    "bias_power_uw": 300.0,
    "vpre_error_mv": 5.0,
}


def bits(code):
    return [(code >> k) & 1 for k in range(5)]


def code_sources(code, prefix="vb", node="icp"):
    return [f"{prefix}{k} {node}{k} 0 {{{'vdd' if b else 0}}}" for k, b in enumerate(bits(code))]


def deck(title, body, options="", control=""):
    lines = [f"* {title}"] + ng.header_lines() + ng.netlist_lines(FILES)
    # Off stacks leave inner nodes held only by leakage, and at ff the operating point of
    # several pumps together fails unless those nodes see 10 GOhm and more Newton iterations.
    lines += [".option method=trap rshunt=1e10 itl1=1000 itl2=500 " + options]
    lines += body
    if control:
        lines += [".control", control.strip(), "rusage time", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def copy_stack(drain, gate, rail, model):
    """Two-finger copy of a bias reference device, as the users' mirrors draw it."""
    mid = f"{drain}_mid"
    return [f"N{drain}a {drain} {gate} {mid} {rail} {model} nfin=2 l=20n",
            f"N{drain}b {mid} {gate} {rail} {rail} {model} nfin=2 l=20n"]


def pump(name, supply, up, dn, fup, fdn, hold, vctrl, vc1, nb="nb", pb="pb", cell="cp"):
    hi, lo = supply, "0"
    pins = [supply, "0",
            hi if up else lo, lo if up else hi,
            hi if dn else lo, lo if dn else hi,
            hi if fup else lo, hi if fdn else lo, hi if hold else lo,
            vctrl, vc1, "vpre", "icp0", "icp1", "icp2", "icp3", "icp4", nb, pb]
    return f"X{name} " + " ".join(pins) + f" {cell}"


# DC sweep over the window
def run_dc(folder):
    body = [
        "vddb vddb 0 {vdd}", "vddc vddc 0 {vdd}",
        "Xb vddb 0 vddb nb pb vpre bias",
        *code_sources(CODE),
        "vvx vx 0 0.325",
    ]
    cases = {"u": (1, 0, 0, 0, 0), "d": (0, 1, 0, 0, 0), "n": (1, 1, 0, 0, 0), "i": (0, 0, 0, 0, 0),
             "fu": (0, 0, 1, 0, 1), "fd": (0, 0, 0, 1, 1)}
    for key, (up, dn, fup, fdn, hold) in cases.items():
        body.append(pump(key, "vddc", up, dn, fup, fdn, hold, f"c{key}", f"f{key}"))
        body.append(f"vc{key} c{key} vx 0")
        if not hold:
            body.append(f"Xl{key} c{key} f{key} 0 lpf")
    control = f"""
dc vvx {WINDOW[0]} {WINDOW[1]} 0.0125
let iu=i(vcu)
let id=-i(vcd)
let inet=i(vcn)
let ifu=i(vcfu)
let ifd=-i(vcfd)
let dum=v(xi.dummy)-v(vx)
wrdata cp_dc.txt iu id inet ifu ifd dum
"""
    log = ng.run(folder, "cp_dc", deck("pump dc sweep", body, control=control), ["cp_dc.txt"])
    t, (iu, idn, inet, ifu, ifd, dum) = load_wrdata(folder / "cp_dc.txt", 6)
    vx = t
    if abs(vx[0] - WINDOW[0]) > 1e-6 or abs(vx[-1] - WINDOW[1]) > 1e-6:
        raise fig.FigureError("dc sweep does not span the window")
    mm = fig.mismatch_pct(iu, idn)
    net_pct = 100.0 * inet / (0.5 * (iu + idn))
    mid = np.argmin(np.abs(vx - 0.325))
    out = {
        "i_up_mid_ua": iu[mid] * 1e6,
        "i_dn_mid_ua": idn[mid] * 1e6,
        "i_up_min_ua": iu.min() * 1e6, "i_up_max_ua": iu.max() * 1e6,
        "i_dn_min_ua": idn.min() * 1e6, "i_dn_max_ua": idn.max() * 1e6,
        "mismatch_max_pct": abs(fig.worst(mm)),
        "mismatch_signed_pct": fig.worst(mm),
        "mismatch_both_on_max_pct": abs(fig.worst(net_pct)),
        "dummy_offset_max_mv": abs(fig.worst(dum)) * 1e3,
        "i_forced_up_mid_ua": ifu[mid] * 1e6,
        "i_forced_dn_mid_ua": ifd[mid] * 1e6,
        "forced_mismatch_max_pct": abs(fig.worst(fig.mismatch_pct(ifu, ifd))),
    }
    for k in range(0, len(vx), 4):
        print(f"  vctrl {vx[k]:.4f} V: up {iu[k]*1e6:7.3f} uA, down {idn[k]*1e6:7.3f} uA, "
              f"mismatch {mm[k]:+.3f} %, both on {net_pct[k]:+.3f} %")
    return out, ng.cpu_seconds(log)


# A wider sweep gives the range where the mismatch holds
def run_range(folder):
    body = [
        "vddb vddb 0 {vdd}", "vddc vddc 0 {vdd}",
        "Xb vddb 0 vddb nb pb vpre bias",
        *code_sources(CODE),
        "vvx vx 0 0.325",
        pump("u", "vddc", 1, 0, 0, 0, 0, "cu", "fu"), "vcu cu vx 0", "Xlu cu fu 0 lpf",
        pump("d", "vddc", 0, 1, 0, 0, 0, "cd", "fd"), "vcd cd vx 0", "Xld cd fd 0 lpf",
    ]
    control = """
dc vvx 0.05 0.65 0.005
let iu=i(vcu)
let id=-i(vcd)
wrdata cp_range.txt iu id
"""
    log = ng.run(folder, "cp_range", deck("pump range", body, control=control), ["cp_range.txt"])
    vx, (iu, idn) = load_wrdata(folder / "cp_range.txt", 2)
    keep = (iu > 0.2 * iu.max()) & (idn > 0.2 * idn.max())
    if not keep[len(vx) // 2]:
        raise fig.FigureError("pump is off in the middle of the range sweep")
    lo, hi = fig.within_range(vx[keep], fig.mismatch_pct(iu[keep], idn[keep]), 2.0)
    return {"range_2pct_low_v": lo, "range_2pct_high_v": hi}, ng.cpu_seconds(log)


# Current against code, and power
def run_code(folder):
    body = [
        "vddb vddb 0 {vdd}", "vddc vddc 0 {vdd}", "vddi vddi 0 {vdd}",
        "Xb vddb 0 vddb nb pb vpre bias",
        *code_sources(0),
        "vvx vx 0 0.325",
        pump("u", "vddc", 1, 0, 0, 0, 0, "cu", "fu"), "vcu cu vx 0", "Xlu cu fu 0 lpf",
        pump("d", "vddc", 0, 1, 0, 0, 0, "cd", "fd"), "vcd cd vx 0", "Xld cd fd 0 lpf",
        pump("i", "vddi", 0, 0, 0, 0, 0, "ci", "fi"), "vci ci vx 0", "Xli ci fi 0 lpf",
    ]
    steps = []
    for code in CODES:
        for k, b in enumerate(bits(code)):
            steps.append(f"alter vb{k} dc={'{vdd}' if b else 0}".replace("{vdd}", str(ng.param("vdd"))))
        steps += ["op", f"let up{code}=i(vcu)", f"let dn{code}=-i(vcd)",
                  f"let pc{code}=-i(vddi)*v(vddi)", f"let pb{code}=-i(vddb)*v(vddb)",
                  f"print up{code} dn{code} pc{code} pb{code}"]
    log = ng.run(folder, "cp_code", deck("pump code sweep", body, control="\n".join(steps)))
    codes = np.array(CODES)
    names = [f"{p}{c}" for c in codes for p in ("up", "dn", "pc", "pb")]
    vals = ng.measures(log, names)
    up = np.array([vals[f"up{c}"] for c in codes])
    dn = np.array([vals[f"dn{c}"] for c in codes])
    lsb_up, lin_up = fig.linearity(codes, up)
    lsb_dn, lin_dn = fig.linearity(codes, dn)
    out = {
        "lsb_up_ua": lsb_up * 1e6, "lsb_dn_ua": lsb_dn * 1e6,
        "linearity_up_pct": lin_up, "linearity_dn_pct": lin_dn,
        "linearity_max_pct": max(abs(lin_up), abs(lin_dn)),
        "i_code31_ua": 0.5 * (up[-1] + dn[-1]) * 1e6,
        "cp_power_code14_uw": vals["pc14"] * 1e6,
        "cp_power_code31_uw": vals["pc31"] * 1e6,
        "bias_power_uw": vals["pb14"] * 1e6,
    }
    return out, ng.cpu_seconds(log)


# Charge a cycle from the detector through the reference drivers, at zero and +-20 ps
def run_pulse(folder):
    runs = pll_blocks.Runs(folder)
    skew = 20e-12
    aligned, lead, lag = pump_charge.net_charge(runs, CODE, VPRE, [0.0, skew, -skew])
    if not lead > aligned > lag:
        raise fig.FigureError("the charge does not follow the phase error")
    return {
        "q_aligned_fc": aligned * 1e15,
        "q_lead20_fc": lead * 1e15,
        "q_lag20_fc": lag * 1e15,
        "pulse_gain_ua": (lead - lag) / (2 * skew) * 1e6,
        "pulse_offset_ps": -aligned / ((lead - lag) / (2 * skew)) * 1e12,
    }, runs.total()


# Devices whose drain (replica) or gate (dummy) moves to the far side of the ac source,
# by instance prefix, so every finger of a stack is caught
OPENED = {"replica": (1, "ngate", ("Nan4", "Nan8", "Cng"), "ngo"),
          "dummy": (2, "dummy", ("Nbn2", "Nbp2"), "dfb")}


def loop_variant(text, name, amp):
    """Copy of the pump with one amplifier's loop opened by an ac source."""
    pin, old, prefixes, node = OPENED[amp]
    out, seen = [], set()
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            line = line.replace(".subckt cp ", f".subckt {name} ", 1)
        elif tok and len(tok) > pin and tok[pin] == old and tok[0].startswith(prefixes):
            seen.add(next(p for p in prefixes if tok[0].startswith(p)))
            tok[pin] = node
            line = " ".join(tok)
        elif tok and tok[0].lower() == ".ends":
            out.append("Vinj ngate ngo dc 0 ac 1" if amp == "replica" else "Vinj dfb dummy dc 0 ac 1")
        out.append(line)
    if seen != set(prefixes):
        raise fig.FigureError(f"{amp} loop: {sorted(set(prefixes) - seen)} not found in the pump")
    return "\n".join(out)


# Loop gain of the replica amplifier and of the dummy buffer
def run_ac(folder):
    text = (ROOT / "spice/cp.sp").read_text()
    variant = folder / "cp_loops.sp"
    variant.write_text(loop_variant(text, "cp_rl", "replica") + "\n" + loop_variant(text, "cp_dl", "dummy") + "\n")
    points = [0.20, 0.325, 0.45]
    body = ["vddb vddb 0 {vdd}", "vddc vddc 0 {vdd}", f".include {variant}",
            "Xb vddb 0 vddb nb pb vpre bias", *code_sources(CODE)]
    for k, v in enumerate(points):
        body += [pump(f"r{k}", "vddc", 0, 0, 0, 0, 0, f"cr{k}", f"fr{k}", cell="cp_rl"), f"vr{k} cr{k} 0 {v}",
                 f"Xlr{k} cr{k} fr{k} 0 lpf",
                 pump(f"d{k}", "vddc", 0, 0, 0, 0, 0, f"cd{k}", f"fd{k}", cell="cp_dl"), f"vd{k} cd{k} 0 {v}",
                 f"Xld{k} cd{k} fd{k} 0 lpf"]
    vecs = []
    for k in range(len(points)):
        vecs += [f"tr{k}=-v(xr{k}.ngo)/v(xr{k}.ngate)", f"td{k}=-v(xd{k}.dummy)/v(xd{k}.dfb)"]
    control = "ac dec 40 1k 20g\n" + "\n".join(f"let {v}" for v in vecs)
    control += "\nwrdata cp_ac.txt " + " ".join(v.split("=")[0] for v in vecs) + "\n"
    # wrdata prints real and imaginary parts of each complex vector
    control = control.replace("wrdata cp_ac.txt", "set wr_singlescale\nwrdata cp_ac.txt")
    log = ng.run(folder, "cp_ac", deck("amplifier loops", body, control=control), ["cp_ac.txt"])
    data = np.loadtxt(folder / "cp_ac.txt", ndmin=2)
    if data.shape[1] != 1 + 2 * 2 * len(points):
        raise fig.FigureError(f"cp_ac.txt has {data.shape[1]} columns")
    freq = data[:, 0]
    out = {}
    pm_r, pm_d, fu_r, dc_d = [], [], [], []
    for k, v in enumerate(points):
        f_r, p_r = fig.phase_margin(freq, data[:, 1 + 4 * k], data[:, 2 + 4 * k])
        dc_r = abs(complex(data[0, 1 + 4 * k], data[0, 2 + 4 * k]))
        line = f"  vctrl {v:.3f} V: replica loop {dc_r:.0f} at dc, unity {f_r/1e6:.1f} MHz, margin {p_r:.1f} deg"
        # The pump's own output conductance loads the dummy node, so at ss the
        # buffer's loop gain can stay below one; the node then sits where the
        # steered currents balance, which the replica puts at vctrl.
        dc_d.append(abs(complex(data[0, 3 + 4 * k], data[0, 4 + 4 * k])))
        if data[0, 3 + 4 * k] > 1:
            f_d, p_d = fig.phase_margin(freq, data[:, 3 + 4 * k], data[:, 4 + 4 * k])
            pm_d.append(p_d)
            line += f"; dummy buffer unity {f_d/1e6:.1f} MHz, margin {p_d:.1f} deg"
        else:
            line += f"; dummy buffer loop {dc_d[-1]:.2f} at dc, no crossing"
        print(line)
        pm_r.append(p_r)
        fu_r.append(f_r)
        out[f"replica_loop_dc_{int(round(v*1000))}mv"] = dc_r
    out["replica_pm_min_deg"] = min(pm_r)
    out["replica_unity_max_mhz"] = max(fu_r) / 1e6
    out["dummy_loop_dc_min"] = min(dc_d)
    if pm_d:
        out["dummy_pm_min_deg"] = min(pm_d)
    return out, ng.cpu_seconds(log)


# Bias start-up from en and from a supply ramp, and the preset into C1
def run_start(folder):
    vdd = ng.param("vdd")
    ramp = 1e-6
    body = [
        "vdda vdda 0 {vdd}",
        f"ven end 0 pwl(0 0 20n 0 20.1n {vdd})", "Ren end en 200",
        # en step with hold following it
        "Xba vdda 0 en nba pba vprea bias",
        f"Xpa vdda 0 0 vdda 0 vdda 0 0 en cta c1a vprea icp0 icp1 icp2 icp3 icp4 nba pba cp",
        "Xla cta c1a 0 lpf",
        "vsna sna 0 0.35", *copy_stack("sna", "nba", "0", "nmos_lvt"),
        "vspa spa 0 0.35", *copy_stack("spa", "pba", "vdda", "pmos_rvt"),
        # preset alone, bias running, C1 discharged
        "vddp vddp 0 {vdd}",
        f"vhold holdd 0 pwl(0 0 30n 0 30.1n {vdd})", "Rhold holdd hold 200",
        "Xbp vddp 0 vddp nbp pbp vprep bias",
        "Xpp vddp 0 0 vddp 0 vddp 0 0 hold ctp c1p vprep icp0 icp1 icp2 icp3 icp4 nbp pbp cp",
        "Xlp ctp c1p 0 lpf",
        *code_sources(CODE),
        ".ic v(c1a)=0 v(cta)=0 v(c1p)=0 v(ctp)=0",
    ]
    # A step of 5 ps or less is needed here at ff, where ngspice otherwise stops at the en edge.
    stop = 300e-9
    control = f"""
tran 1p {stop:.4g} 0 5p
let isna=-i(vsna)
let ispa=i(vspa)
wrdata bias_start.txt isna ispa v(c1a) v(c1p) v(vprep) v(xpa.ngate)
"""
    log = ng.run(folder, "bias_start", deck("bias start-up", body, control=control), ["bias_start.txt"])
    t, (isna, ispa, c1a, c1p, vprep, ngate) = load_wrdata(folder / "bias_start.txt", 6)
    t_en = 20.05e-9
    final = lambda x: float(np.mean(x[t > stop - 20e-9]))  # noqa: E731
    band = lambda x: 0.02 * abs(final(x))  # noqa: E731
    start_en = max(fig.settle_time(t, x, t_en, final(x), band(x)) for x in (isna, ispa))
    preset = fig.settle_time(t, c1p, t_en + 10e-9, final(c1p), 5e-3)
    preset_en = fig.settle_time(t, c1a, t_en, final(c1a), 5e-3)
    ready = fig.settle_time(t, ngate, t_en, final(ngate), 2e-3)
    for x, name in ((isna, "nbias"), (ispa, "pbias")):
        if abs(final(x) - CODE * 0 - 4.5e-6) > 1.5e-6:
            raise fig.FigureError(f"{name} copy carries {final(x)*1e6:.2f} uA at the end")
    return {
        "bias_start_ns": start_en * 1e9,
        "nbias_copy_ua": final(isna) * 1e6,
        "pbias_copy_ua": final(ispa) * 1e6,
        "preset_settle_ns": preset * 1e9,
        "preset_settle_with_start_ns": preset_en * 1e9,
        "replica_ready_ns": ready * 1e9,
        "vpre_final_v": final(c1p),
        "vpre_error_mv": abs(final(c1p) - VPRE) * 1e3,
    }, ng.cpu_seconds(log)


# Bias start-up from a supply ramp with en tied to the supply
def run_ramp(folder):
    vdd = ng.param("vdd")
    ramp = 1e-6
    body = [
        f"vddr vddr 0 pwl(0 0 {ramp} {vdd})",
        "Xbr vddr 0 vddr nbr pbr vprer bias",
        "Xpr vddr 0 0 vddr 0 vddr 0 0 vddr ctr c1r vprer icp0 icp1 icp2 icp3 icp4 nbr pbr cp",
        "Xlr ctr c1r 0 lpf",
        "vsnr snr 0 0.35", *copy_stack("snr", "nbr", "0", "nmos_lvt"),
        "vspr spr 0 0.35", *copy_stack("spr", "pbr", "vddr", "pmos_rvt"),
        *[f"vb{k} icp{k} 0 pwl(0 0 {ramp} {vdd if b else 0})" for k, b in enumerate(bits(CODE))],
    ]
    stop = ramp + 300e-9
    control = f"""
tran 10p {stop:.4g} 0 200p
let isnr=-i(vsnr)
let ispr=i(vspr)
wrdata bias_ramp.txt isnr ispr v(c1r)
"""
    log = ng.run(folder, "bias_ramp", deck("bias supply ramp", body, control=control), ["bias_ramp.txt"])
    t, (isnr, ispr, c1r) = load_wrdata(folder / "bias_ramp.txt", 3)
    final = lambda x: float(np.mean(x[t > stop - 20e-9]))  # noqa: E731
    start = max(fig.settle_time(t, x, ramp, final(x), 0.02 * abs(final(x))) for x in (isnr, ispr))
    # the current must also be there at the end of the ramp, not only later
    for x, name in ((isnr, "nbias"), (ispr, "pbias")):
        if abs(final(x) - 4.5e-6) > 1.5e-6:
            raise fig.FigureError(f"{name} copy carries {final(x)*1e6:.2f} uA after the ramp")
    preset = fig.settle_time(t, c1r, ramp, final(c1r), 5e-3)
    return {"bias_ramp_start_ns": start * 1e9, "preset_settle_after_ramp_ns": preset * 1e9}, ng.cpu_seconds(log)


# Resistance of the hold path seen from C1
def run_hold(folder):
    body = [
        "vddb vddb 0 {vdd}", "vddc vddc 0 {vdd}",
        "Xb vddb 0 vddb nb pb vpre bias",
        *code_sources(CODE),
        "Xh vddc 0 0 vddc 0 vddc 0 0 vddc ch c1h vpre icp0 icp1 icp2 icp3 icp4 nb pb cp",
        "vch ch 0 0.325",
        "itest 0 c1h dc 0",
    ]
    control = """
dc itest -64u 64u 16u
wrdata cp_hold.txt v(c1h) v(vpre)
"""
    log = ng.run(folder, "cp_hold", deck("hold path", body, control=control), ["cp_hold.txt"])
    i, (vc1, vpre) = load_wrdata(folder / "cp_hold.txt", 2)
    pick = lambda x, at: float(np.interp(at, i, x))  # noqa: E731
    r_total = (pick(vc1, 16e-6) - pick(vc1, -16e-6)) / 32e-6
    r_buffer = (pick(vpre, 16e-6) - pick(vpre, -16e-6)) / 32e-6
    r_total_64 = (pick(vc1, 64e-6) - pick(vc1, -64e-6)) / 128e-6
    return {
        "hold_r_ohm": r_total,
        "hold_switch_r_ohm": r_total - r_buffer,
        "preset_buffer_r_ohm": r_buffer,
        "hold_r_64ua_ohm": r_total_64,
    }, ng.cpu_seconds(log)


def main():
    corner = ng.corner_name()
    folder = ng.run_folder()
    print(f"pump, filter and bias checks at {corner} in {folder}", flush=True)
    figures, cpu = {}, {}
    steps = [run_dc, run_range, run_code, run_pulse, run_ac, run_hold, run_start, run_ramp]
    chosen = sys.argv[1:]
    if chosen:
        steps = [s for s in steps if s.__name__[4:] in chosen]
        if not steps:
            print(f"no step named {' '.join(chosen)}", file=sys.stderr)
            return 1
    try:
        for step in steps:
            print(f"running {step.__name__[4:]}", flush=True)
            values, seconds = step(folder)
            figures.update(values)
            cpu[step.__name__[4:]] = seconds
    except (ng.SimError, fig.FigureError, MeasureError, OSError, ValueError) as exc:
        print(f"check failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {sum(cpu.values()):.1f}")
    misses = []
    for name, limit in LIMITS.items():
        if name not in figures:
            continue
        value = figures[name]
        ok = value >= limit if name.endswith("_min_deg") else value <= limit
        if not ok:
            misses.append(f"{name} = {value:.4g} against {limit}")
    for m in misses:
        print(f"miss: {m}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
