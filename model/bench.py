#!/usr/bin/env python3
# ============================================================================
# bench.py                block runs of the channel and the model's figures
# ============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure  # noqa: E402
from model import noise, ptc  # noqa: E402
from model.transfer import BOTTOM, RANGES, SPAN, TOP, VREF, Channel, Integrator, ModelError, finite, fit_buffer, fit_ramp_shape  # noqa: E402

CHANNEL  = ROOT / "netlist" / "ctia_channel.spice"
DETECTOR = ROOT / "benches" / "detector.spice"
STIMULUS = ROOT / "benches" / "channel_bench.spice"

CURRENT  = 1e-9
SLOW     = 0.5e-9
INTERVAL = 100e-6
MINUTES  = 20

# range: G1, G2, stop and largest step, as benches/function.spice
RUNS = {
    1: (0, 0, "68u",  "20n"),
    2: (1, 0, "158u", "40n"),
    3: (0, 1, "348u", "80n"),
    4: (1, 1, "448u", "100n"),
}

# the slow ramp covers 0.8 V on 450 fF with the kit's largest MIM corner
SLOW_STOP = "920u"
SLOW_STEP = "1u"

# buffer input: VREF until the bias has settled, then the 1 nA ramp of 450 fF
BUFFER_SOURCE = "1k"
BUFFER_FALL   = 0.85 * 450e-15 / CURRENT

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


# ---------------------------------------------------------------- channel netlist
def channel_body(path=CHANNEL):
    """The element lines of ctia_channel with its ports as nets of a deck (VSS as 0), and its inner nets."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(r"(?ims)^\.subckt\s+ctia_channel\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise ModelError(f"{path} holds no subcircuit ctia_channel")
    ports = found[1].split()
    nets = {port.lower(): "0" if port.lower() == "vss" else port.lower() for port in ports}
    nets["0"] = "0"
    lines, inner = [], set()
    for line in included(path, found[2].split("\n")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            count = len([word for word in words[1:-1] if "=" not in word])
        elif kind in "cr":
            count = 2
        else:
            raise ModelError(f"{path}: the model reads instances, capacitors and resistors only, not '{line.strip()}'")
        for index in range(1, count + 1):
            net = words[index].lower()
            if net not in nets:
                inner.add(net)
            words[index] = nets.get(net, net)
        lines.append(f"{words[0]:<8} " + " ".join(words[1:]))
    if not lines:
        raise ModelError(f"{path}: ctia_channel holds no element")
    return lines, inner


def included(path, lines):
    """The lines with each .include line replaced by the lines of its file, beside path."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise ModelError(f"{path}: cannot read '{line.strip()}'")
            child = path.parent / words[1].strip("'\"")
            if not child.is_file():
                raise ModelError(f"{path}: {child} is missing")
            yield from included(child, re.sub(r"\n\+", " ", child.read_text()).split("\n"))
        else:
            yield line


def body_nets(line):
    words = line.split()
    if words[0][0].lower() == "x":
        return {word for word in words[1:-1] if "=" not in word}
    return set(words[1:3])


def block_lines(body, cells):
    """The instances of these cells and the wire loads among their nets."""
    chosen = [line for line in body if line.split()[0][0].lower() == "x" and line.split()[-1].lower() in cells]
    if len(chosen) != len(cells):
        raise ModelError(f"the channel does not instantiate each of {', '.join(sorted(cells))} once")
    nets = set().union(*map(body_nets, chosen)) | {"0"}
    loads = [line for line in body if line.split()[0][0].lower() == "c" and body_nets(line) <= nets]
    return chosen + loads


# ---------------------------------------------------------------- decks
def head(title, header, netlist, *files):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    return lines + [f'.include "{path}"' for path in files]


def own_nets(inner, *needed):
    """Check that the deck's own nodes stay apart from the channel's inner nets, and that the probed ones exist."""
    clash = inner & {"hvs", "cath", "refs", "trig", "src", "src_rst", "src_g1", "src_g2", "src_en"}
    if clash:
        raise ModelError(f"the channel's inner nets {', '.join(sorted(clash))} clash with the deck's own nodes")
    missing = [net for net in needed if net not in inner]
    if missing:
        raise ModelError(f"the channel has no inner net {', '.join(missing)}")


def sources(ramped):
    """Supplies, references and controls: ramped up from zero with RST high until trst, or at DC integrating."""
    if ramped:
        title = "* supplies, references and controls as in the channel bench"
        level = {"vdd": "PWL(0 0 {tup} {vdd})", "vhv": "PWL(0 0 {tup} {vhv})", "vref": "PWL(0 0 {tup} 1.1)",
                 "rst": "PWL(0 0 {tup} {vdd} {trst} {vdd} {trst+1n} 0)", "g1": "PWL(0 0 {tup} {g1*vdd})",
                 "g2": "PWL(0 0 {tup} {g2*vdd})", "en": "PWL(0 0 {tup} {vdd})"}
    else:
        title = "* supplies, references and controls, integrating"
        level = {"vdd": "{vdd}", "vhv": "{vhv}", "vref": "1.1 ac 1", "rst": "0", "g1": "{g1*vdd}", "g2": "{g2*vdd}",
                 "en": "{vdd}"}
    return [
        title,
        f"Vdd    vdd      0     {level['vdd']}",
        f"Vhvs   hvs      0     {level['vhv']}",
        "Rhv    hvs      vhv   1k",
        "Rcath  hvs      cath  1k",
        f"Vrefs  refs     0     {level['vref']}",
        "Rref   refs     vref  1k",
        f"Vrst   src_rst  0     {level['rst']}",
        "Rrst   src_rst  rst   50",
        f"Vg1    src_g1   0     {level['g1']}",
        "Rg1    src_g1   g1    50",
        f"Vg2    src_g2   0     {level['g2']}",
        "Rg2    src_g2   g2    50",
        f"Ven    src_en   0     {level['en']}",
        "Ren    src_en   en    50",
        "Vtrig  trig     0     0",
    ]


# lines that give a deck gear integration, for the runs that read a release
GEAR = ["* gear, as the function bench: the trapezoidal method rings on the release's edges", ".option method=gear", ""]


def integrator_deck(header, netlist, body, inner):
    own_nets(inner, "in", "vint", "rsts")
    lines = head("model_integrator: the channel's blocks, OUT without the ADC load", header, netlist, DETECTOR)
    lines += [
        f".param iph={CURRENT:g} g1={RUNS[1][0]} g2={RUNS[1][1]} tup=1u trst=10u",
        "",
        *sources(ramped=True),
        "",
        "* detector and blocks",
        "Xdet   cath     det   trig  detector iph={iph}",
        *body,
        "",
        *GEAR,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vint) v(out) v(rst) v(rsts)",
    ]
    probes = "v(vint) v(out) v(rst) v(rsts)"
    for rank, (g1, g2, stop, step) in RUNS.items():
        if rank > 1:
            lines += [f"alterparam iph={CURRENT:g}", f"alterparam g1={g1}", f"alterparam g2={g2}", "reset"]
        lines += [f"tran 20n {stop} 0 {step} uic", f"wrdata integrator_r{rank}.txt {probes}"]
    lines += [f"alterparam iph={SLOW:g}", "alterparam g1=1", "alterparam g2=1", "reset",
              f"tran 20n {SLOW_STOP} 0 {SLOW_STEP} uic", f"wrdata integrator_slow.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_deck(header, netlist, body):
    lines = head("model_buffer: ctia_buffer and ctia_bias, ramp through a source impedance into 2 pF", header, netlist)
    lines += [
        ".param tup=1u",
        "",
        "* supplies",
        "Vdd    vdd      0     PWL(0 0 {tup} {vdd})",
        "Ven    src_en   0     PWL(0 0 {tup} {vdd})",
        "Ren    src_en   en    50",
        "",
        "* input: the amplifier's side",
        f"Vsrc   src      0     PWL(0 0 {{tup}} {VREF} 10u {VREF} {10e-6 + BUFFER_FALL:.6g} {VREF - 0.85:.3f})",
        f"Rsrc   src      vint  {BUFFER_SOURCE}",
        "",
        "* blocks and their wire loads",
        *block_lines(body, {"ctia_bias", "ctia_buffer"}),
        "",
        "* receiving diodes of the other bias outputs, and the ADC load",
        "Xdamp  ibamp    ibamp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xdlim  iblim    iblim 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cadc   out      0     2p",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(src) v(vint) v(out)",
        f"tran 20n {(10e-6 + BUFFER_FALL) * 1e6 + 5:.0f}u 0 0.2u uic",
        "wrdata buffer.txt v(src) v(vint) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, body, inner):
    own_nets(inner, "in", "vint")
    lines = head("model_noise: .noise at OUT on each range, as benches/noise.spice", header, netlist, DETECTOR)
    lines += [
        f".param g1={RUNS[1][0]} g2={RUNS[1][1]}",
        "",
        *sources(ramped=False),
        "",
        "* dark detector, blocks and ADC load; 100 Gohm without noise gives the loop its DC point",
        "Xdet   cath     det   trig  detector iph=0 cdet=0.5p",
        *body,
        "Cadc   out      0     2p",
        "Rdc    in       vint  100G noisy=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for rank, (g1, g2, _, _) in RUNS.items():
        if rank > 1:
            lines += [f"alterparam g1={g1}", f"alterparam g2={g2}", "reset"]

        # Each noise run adds its spectrum plot and then the integrated one,
        # so the spectrum is the previous plot when wrdata runs.
        lines += ["noise v(out) vrefs dec 40 10 1g 1", "setplot previous", f"wrdata noise_r{rank}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_deck(header, netlist):
    lines = head("model_channel: the whole channel at 1 nA on 450 fF, as range 4 of benches/function.spice",
                 header, netlist, CHANNEL, DETECTOR, STIMULUS)
    lines += [
        *GEAR,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(g1) v(g2)",
        f"tran 20n {RUNS[4][2]} 0 {RUNS[4][3]} uic",
        "wrdata channel_r4.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(g1) v(g2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs
OUTPUTS = {
    "integrator": [f"integrator_r{rank}.txt" for rank in RUNS] + ["integrator_slow.txt"],
    "buffer":     ["buffer.txt"],
    "noise":      [f"noise_r{rank}.txt" for rank in RUNS],
    "channel":    ["channel_r4.txt"],
}


def run_deck(folder, name, text):
    """Run one deck in batch mode; any ngspice error or a missing output raises."""
    for output in OUTPUTS[name]:
        (folder / output).unlink(missing_ok=True)
    deck, log = folder / f"model_{name}.sp", folder / f"model_{name}.log"
    deck.write_text(text)
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck.name} ran longer than {MINUTES} minutes") from None
    found = ERRORS.search(log.read_text(errors="replace"))
    if found:
        line = log.read_text(errors="replace")[found.start():].split("\n")[0].strip()
        raise ModelError(f"ngspice failed on {deck.name}: {line[:200]}; see {log}")
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    missing = [output for output in OUTPUTS[name] if not (folder / output).is_file()]
    if missing:
        raise ModelError(f"{deck.name} wrote no {', '.join(missing)}; see {log}")


def simulate(folder, header, netlist):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path} is missing")
    body, inner = channel_body()
    run_deck(folder, "integrator", integrator_deck(header, netlist, body, inner))
    run_deck(folder, "buffer", buffer_deck(header, netlist, body))
    run_deck(folder, "noise", noise_deck(header, netlist, body, inner))
    run_deck(folder, "channel", channel_deck(header, netlist))


# ---------------------------------------------------------------- results
@dataclass(frozen=True)
class Results:
    channel:    Channel
    spectra:    dict
    read_sigma: dict
    slope:      float


def table(path):
    columns = measure.read_table(path)
    for name, values in columns.items():
        if not all(map(math.isfinite, values)):
            raise ModelError(f"{path}: the column {name} holds a value that is not a number")
    return columns


def frame(columns, node, switch):
    """(time, value, reset level, release) of a frame: the level just before RST falls, the release where the switch opens."""
    time, reset = measure.column(columns, "time"), measure.column(columns, "v(rst)")
    fall = measure.crossing(time, reset, reset.max() / 2)
    drive = measure.column(columns, switch)
    release = measure.crossing(time, drive, drive.max() / 2, after=fall)
    value = measure.column(columns, node)
    return time, value, measure.sample(time, value, fall - 20e-9), release


def integrator_from(folder):
    gain, reset, start = {}, {}, {}
    for rank in RANGES:
        time, vint, level, release = frame(table(folder / f"integrator_r{rank}.txt"), "v(vint)", "v(rsts)")
        gain[rank] = measure.settled_slope(time, vint, level, release, TOP, BOTTOM) / CURRENT
        reset[rank] = level
        start[rank] = measure.ramp_start(time, vint, release, length=2e-6)

    # the cubic over 0.8 V from 10 mV below the reset level, as the inl bench
    time, vint, level, release = frame(table(folder / "integrator_slow.txt"), "v(vint)", "v(rsts)")
    first = measure.crossing(time, vint, level - 0.01, after=release + measure.SETTLE)
    last = measure.crossing(time, vint, level - 0.01 - SPAN, after=first)
    inside = (time >= first) & (time <= last)
    shape = fit_ramp_shape(SLOW * (time[inside] - release), vint[inside])
    return Integrator(gain=gain, reset=reset, start=start, shape=shape)


def buffer_from(folder):
    columns = table(folder / "buffer.txt")
    falling = measure.column(columns, "time") > 10e-6
    vin, out = measure.column(columns, "v(vint)")[falling], measure.column(columns, "v(out)")[falling]
    return fit_buffer(vin, out, VREF - SPAN, VREF - TOP)


def spectra_from(folder):
    spectra = {}
    for rank in RANGES:
        columns = table(folder / f"noise_r{rank}.txt")
        spectra[rank] = (measure.column(columns, "frequency"), measure.column(columns, "onoise_spectrum"))
    return spectra


def slope_from(folder):
    """The whole channel's OUT slope at 1 nA on 450 fF, as the function bench measures it."""
    columns = table(folder / "channel_r4.txt")
    high = measure.column(columns, "v(rst)").max() / 2
    if min(measure.column(columns, "v(g1)")[-1], measure.column(columns, "v(g2)")[-1]) < high:
        raise ModelError("the channel run is not on the 450 fF range")
    time, out, level, release = frame(columns, "v(out)", "v(xdut.rsts)")
    return measure.settled_slope(time, out, level, release, TOP, BOTTOM)


def characterize(folder):
    """The model channel and the transistor figures from the tables of one run."""
    folder = Path(folder)
    spectra = spectra_from(folder)
    read_sigma = {rank: math.sqrt(noise.cds_variance(*spectra[rank], INTERVAL)) for rank in RANGES}
    channel = Channel(integrator_from(folder), buffer_from(folder))
    return Results(channel=channel, spectra=spectra, read_sigma=read_sigma, slope=slope_from(folder))


# ---------------------------------------------------------------- figures
def worst_error(pairs):
    """Largest |model / reference - 1| in %, over (model, reference) pairs."""
    errors = [(model / reference - 1) * 100 for model, reference in pairs]
    return abs(measure.worst(errors))


def figures(results, frames=ptc.FRAMES):
    channel = results.channel
    integrator, buffer = channel.integrator, channel.buffer
    values = [
        ("buffer_gain",     buffer.gain),
        ("buffer_shift_mv", (float(buffer.out(VREF)) - VREF) * 1e3),
        ("cubic_k2_per_v",  integrator.shape.k2),
        ("cubic_k3_per_v2", integrator.shape.k3),
        ("cubic_inl_pct",   integrator.shape.inl_pct()),
    ]
    pairs = []
    for rank in RANGES:
        ramp = channel.ramp_gain(rank)
        fit = ptc.fit_gain(ptc.photon_transfer(channel, rank, results.read_sigma[rank], ptc.SEED + rank, count=frames))
        pairs.append((fit.gain, ramp))
        values += [
            (f"vint_gain_r{rank}_mv_fc",  integrator.gain[rank] * 1e-12),
            (f"cap_r{rank}_ff",           1e15 / integrator.gain[rank]),
            (f"offset_r{rank}_mv",        integrator.offset(rank) * 1e3),
            (f"read_noise_r{rank}_e",     noise.read_noise_electrons(*results.spectra[rank], INTERVAL, ramp)),
            (f"ramp_gain_r{rank}_uv_e",   ramp * 1e6),
            (f"ptc_gain_r{rank}_uv_e",    fit.gain * 1e6),
            (f"ptc_sigma_r{rank}_pct",    fit.sigma / fit.gain * 100),
        ]
    model_slope = channel.slope(CURRENT, 4)
    values += [
        ("slope_model_mv_us",   model_slope * 1e-3),
        ("slope_channel_mv_us", results.slope * 1e-3),
        ("slope_error_pct",     abs(model_slope / results.slope - 1) * 100),
        ("ptc_error_pct",       worst_error(pairs)),
    ]
    return [(name, finite(name, float(value))) for name, value in values]


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set; signoff runs this bench")
    return Path(value)


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        simulate(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        found = figures(characterize(folder))
    except (ModelError, measure.MeasureError) as error:
        print(f"Error: model: {error}")
        return 1
    for name, value in found:
        print(f"{name:<22} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
