"""Loop parameters of the real-number model from block simulations at one corner."""

import math
import os
import re
import resource
import subprocess

from .benches import PERIOD, loop_figures
from .stream import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CIRCUITS = os.path.join(ROOT, "circuits")
CELLS = ("bias", "ota1", "ota2", "comparator", "dac", "clocking")
SOURCE_OHM = 1e3

# The passives of the two integrators, as int1 and int2 draw them
PASSIVES = {
    "int1.spice": {"XRINP": "rin", "XC1P": "c1", "XRGP": "rg"},
    "int2.spice": {"XR2p": "r2"},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open")


def figures_of(text):
    """Every 'name = number' line a deck printed, the last value of each name."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", text):
        found[name] = float(value)
    return found


def inline(path, seen=()):
    """A deck's lines with its own includes pasted in, leaving out the cells' own files."""
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    lines = []
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if os.path.splitext(os.path.basename(name))[0] in CELLS:
                continue
            for base in (os.path.dirname(path), ROOT):
                candidate = os.path.normpath(os.path.join(base, name))
                if os.path.exists(candidate):
                    lines += inline(candidate, (*seen, path))
                    break
            else:
                raise MeasurementError(f"{path}: can't find the include {name}")
        else:
            lines.append(line)
    return lines


def signoff_environment():
    """The run folder, corner header and cell netlist that signoff gives a command."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set") from None


TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d*\.?\d+)n\s*$")


def fine_step(lines):
    """A deck's lines with the maximum step of its one transient halved."""
    found = [index for index, line in enumerate(lines) if TRAN.match(line)]
    if len(found) != 1:
        raise MeasurementError(f"the deck holds {len(found)} transients with a maximum "
                               "step in ns, where one is needed")
    index = found[0]
    step, stop, start, most = TRAN.match(lines[index]).groups()
    halved = f"tran {step} {stop} {start} {float(most) / 2:g}n"
    return lines[:index] + [halved] + lines[index + 1:]


def compose(body_lines, title, header, netlist):
    """A runnable deck: title, the corner's header and cells, then the body."""
    return "\n".join([title, f".include {header}", f".include {netlist}", *body_lines, ""])


class DeckRun:
    """One ngspice batch run of a deck in its folder, started now and judged by finish()."""

    def __init__(self, text, folder, name):
        self.folder, self.name = folder, name
        self.stopped = False
        deck = os.path.join(folder, f"{name}.sp")
        self.log = os.path.join(folder, f"{name}.log")
        self.notes = os.path.join(folder, f"{name}.err")
        with open(deck, "w", encoding="utf-8") as handle:
            handle.write(text)
        # ngspice writes its notes to stderr in the middle of echoed lines, so the
        # two streams go to separate files
        self.out = open(self.log, "w", encoding="utf-8")
        self.err = open(self.notes, "w", encoding="utf-8")
        self.process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=self.out,
                                        stderr=self.err)

    def stop(self):
        """End the run if it is still going, as when another part of the bench failed."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.out.close()
        self.err.close()

    def finish(self):
        """Wait for the run; return its log, or fail on any ngspice error."""
        self.process.wait()
        self.out.close()
        self.err.close()
        with open(self.log, encoding="utf-8", errors="replace") as handle:
            output = handle.read()
        with open(self.notes, encoding="utf-8", errors="replace") as handle:
            notes = handle.read()
        bad = ERRORS.search(output) or ERRORS.search(notes)
        self.stopped = bool(re.search(r"(?i)timestep too small", output + notes))
        if self.process.returncode != 0 or bad:
            reason = bad.group(0).strip() if bad else f"exit status {self.process.returncode}"
            raise MeasurementError(f"{self.name}: ngspice failed ({reason}); see {self.log}")
        return output


def run_deck(text, folder, name):
    """Run one deck in batch mode in folder and return its log; any ngspice error fails."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = DeckRun(text, folder, name).finish()
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(os.path.join(folder, "cpu_seconds.txt"), "a", encoding="utf-8") as handle:
        handle.write(f"{name} {seconds:.1f}\n")
    return output


def need(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{deck} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def drawn_device(text, element, file_name):
    """Kit device and sizes of a two- or three-terminal element in a circuit's text."""
    match = re.search(rf"(?m)^{element}\s+(\S+)\s+(\S+)\s+(.*)$", text)
    if not match:
        raise MeasurementError(f"{file_name} has no {element}")
    words = match.group(3).split()
    model = next((word for word in words
                  if "=" not in word and word.upper() not in ("VSSA", "VDDA", "0")), None)
    if model is None:
        raise MeasurementError(f"{file_name}: {element} names no device")
    return model, " ".join(word for word in words if "=" in word)


def passive_deck(circuits=CIRCUITS):
    """Each drawn passive of the integrators alone, at DC for resistors and 1 MHz for capacitors."""
    lines = [".control", "op"]
    elements, probes = [], []
    for file_name, wanted in PASSIVES.items():
        with open(os.path.join(circuits, file_name), encoding="utf-8") as handle:
            text = handle.read()
        for element, label in wanted.items():
            model, sizes = drawn_device(text, element, file_name)
            if model == "cap_cmim":
                elements.append(f"X{label} n_{label} 0 cap_cmim {sizes}")
                elements.append(f"V{label} s_{label} 0 dc 0 ac 1")
                elements.append(f"R{label} s_{label} n_{label} 1m")
            else:
                elements.append(f"X{label} n_{label} 0 0 {model} {sizes}")
                elements.append(f"V{label} n_{label} 0 dc 0.1")
            probes.append((label, model == "cap_cmim"))
    for label, capacitor in probes:
        if not capacitor:
            lines.append(f"let {label}_value = 0.1/abs(i(v{label}))")
            lines.append(f'echo "{label}_value = $&{label}_value"')
    lines.append("ac lin 1 1meg 1meg")
    for label, capacitor in probes:
        if capacitor:
            lines.append(f"let {label}_value = abs(imag(i(v{label})))/(2*pi*1e6)")
            lines.append(f'echo "{label}_value = $&{label}_value"')
    lines += [".endc", ".end"]
    return elements + lines


def widened_gain_sweep(lines, ota, circuits=CIRCUITS):
    """The OTA1 gain bench swept to +/-1 V differential out, for OTA1 or OTA2.

    OTA2's DC load is Rg back into the first integrator's virtual ground, so
    for OTA2 the R2 load resistors are drawn as Rg instead.
    """
    text = "\n".join(lines)
    swaps = [("vector(11)/10 - 0.5", "vector(21)/10 - 1.0"), ("vector(11)", "vector(21)"),
             ("while k < 11", "while k < 21"), ("gains[5]", "gains[10]")]
    for old, new in swaps:
        if old not in text:
            raise MeasurementError(f"ota1_gain.sp no longer holds '{old}'")
        text = text.replace(old, new)
    text = re.sub(r"echo \"point: \$&vodk V out, \$&gk dB\"",
                  'echo "sweep_out = $&vodk"\n  echo "sweep_gain = $&gk"', text)
    if ota == "ota2":
        ota_line = re.search(r"(?m)^XOTA .* ib1 pd ota1$", text)
        if not ota_line:
            raise MeasurementError("ota1_gain.sp no longer places OTA1 on ib1")
        text = text.replace(ota_line.group(0),
                            ota_line.group(0).replace("ib1 pd ota1", "ib2 pd ota2"))
        # the stand-in for OTA2's bias input moves over to OTA1's line
        if "XLB2 ib2 ib2 " not in text:
            raise MeasurementError("ota1_gain.sp no longer loads ib2 with XLB2")
        text = text.replace("XLB2 ib2 ib2 ", "XLB2 ib1 ib1 ")
        with open(os.path.join(circuits, "int1.spice"), encoding="utf-8") as handle:
            model, sizes = drawn_device(handle.read(), "XRGP", "int1.spice")
        loads = re.findall(r"(?m)^(XR2[PN] \S+ \S+ \S+) rppd .*$", text)
        if len(loads) != 2:
            raise MeasurementError("ota1_gain.sp no longer loads OTA1 with XR2P and XR2N")
        text = re.sub(r"(?m)^(XR2[PN] \S+ \S+ \S+) rppd .*$", rf"\1 {model} {sizes}", text)
    return text.splitlines()


def output_range(points, mid_gain_db, drop_db=20.0):
    """Largest differential output whose gain lies within drop_db of the mid-scale gain.

    points holds (output, gain_db) pairs of a sweep through zero. The range
    ends at the first point on either side whose gain has fallen, so the
    smaller side counts.
    """
    if not points:
        raise MeasurementError("the gain sweep printed no points")
    reach = []
    for sign in (1.0, -1.0):
        side = sorted((abs(out), gain) for out, gain in points if out * sign > 0)
        if not side:
            raise MeasurementError("the gain sweep has no points on one side")
        good = 0.0
        for out, gain in side:
            if not math.isfinite(gain) or gain < mid_gain_db - drop_db:
                break
            good = out
        reach.append(good)
    if min(reach) <= 0.0:
        raise MeasurementError("the OTA's gain falls at the first step off zero")
    return min(reach)


def sweep_points(text):
    outs = [float(value) for value in re.findall(rf"(?m)^sweep_out = ({NUMBER})$", text)]
    gains = [float(value) for value in re.findall(rf"(?m)^sweep_gain = ({NUMBER})$", text)]
    if not outs or len(outs) != len(gains):
        raise MeasurementError("the gain sweep's points are missing or ragged")
    return list(zip(outs, gains))


def white_and_corner(spot_low, low_hz, spot_high, high_hz):
    """White density and 1/f corner of S(f) = W^2 (1 + fc/f) through two spot densities.

    Densities in V/rtHz. A spectrum that falls no faster than that gives a
    corner of zero and the upper spot as its white level.
    """
    if not (spot_low > 0 and spot_high > 0 and 0 < low_hz < high_hz):
        raise MeasurementError("noise spots must be positive, at rising frequencies")
    ratio = (spot_low / spot_high) ** 2
    if ratio <= 1.0:
        return spot_high, 0.0
    denominator = 1.0 / low_hz - ratio / high_hz
    if denominator <= 0.0:
        raise MeasurementError("the spectrum falls faster than 1/f between the noise spots")
    corner = (ratio - 1.0) / denominator
    return spot_high / math.sqrt(1.0 + corner / high_hz), corner


def dac_noise_current(density_nv, rin_total_ohm):
    """DAC1's differential current noise in A/rtHz from a density that dac_noise printed.

    The bench prints I(OUTP) - I(OUTN) times its own Rin,total, and the model
    takes that differential current, so we divide by the same resistance.
    """
    if not (math.isfinite(density_nv) and density_nv >= 0.0):
        raise MeasurementError(f"DAC1 noise density {density_nv} nV/rtHz")
    if not (math.isfinite(rin_total_ohm) and rin_total_ohm > 0.0):
        raise MeasurementError(f"Rin,total of {rin_total_ohm} Ohm")
    return density_nv * 1e-9 / rin_total_ohm


def block_parameters(folder, header, netlist):
    """Every parameter of the model, from the block decks at the header's corner."""
    def run(name, lines, title):
        return run_deck(compose(lines, title, header, netlist), folder, name)

    def bench(name):
        lines = inline(os.path.join(BENCHES, f"{name}.sp"))
        return lines[0], lines[1:]

    parameters = {"t_clk_s": PERIOD}

    # passives
    text = run("passives", passive_deck(), "Ishwake integrator passives at one corner")
    found = figures_of(text)
    rin, c1, rg, r2 = need(found, [f"{label}_value" for label in ("rin", "c1", "rg", "r2")],
                           "passives")
    parameters.update(rin_ohm=rin + SOURCE_OHM, c1_f=c1, rg_ohm=rg, r2_ohm=r2)

    # DAC currents for either bit
    title, lines = bench("model_dac")
    found = figures_of(run("model_dac", lines, title))
    i1_one, i1_zero, i2_one, i2_zero = need(
        found, ["i1_one_ua", "i1_zero_ua", "i2_one_ua", "i2_zero_ua"], "model_dac")
    parameters.update(i1_one_a=i1_one * 1e-6, i1_zero_a=i1_zero * 1e-6,
                      i2_one_a=i2_one * 1e-6, i2_zero_a=i2_zero * 1e-6)

    # DAC1 transitions
    title, lines = bench("dac_isi")
    found = figures_of(run("dac_isi", lines, title))
    rise, fall, delay = need(found, ["rise_charge_fc", "fall_charge_fc", "delay_ps"], "dac_isi")
    parameters.update(dac1_rise_charge_c=rise * 1e-15, dac1_fall_charge_c=fall * 1e-15,
                      dac_delay_s=delay * 1e-12)

    # OTA gain, range and bandwidth in their own integrators
    title, lines = bench("ota1_gain")
    for ota in ("ota1", "ota2"):
        text = run(f"{ota}_range", widened_gain_sweep(lines, ota), title)
        (mid,) = need(figures_of(text), ["gain_mid_db"], f"{ota}_range")
        parameters[f"{ota}_gain_db"] = mid
        parameters[f"{ota}_range_v"] = output_range(sweep_points(text), mid)
        loop_title, loop_lines = bench(f"{ota}_loop")
        run(f"{ota}_loop", loop_lines, loop_title)
        loop = loop_figures(os.path.join(folder, "loop_dm.txt"), "")
        parameters[f"{ota}_gbw_hz"] = loop["ugf_mhz"] * 1e6

    # direct path and ramp of the second integrator
    title, lines = bench("ota2_step")
    found = figures_of(run("ota2_step", lines, title))
    shares = need(found, ["direct_share", "ramp_share", "rz_ohm", "c2_pf"], "ota2_step")
    # The shares are taken against the bench's replicas of the planned Rz and
    # C2, so the model takes its Rz and C2 from the same replicas.
    parameters.update(direct_share=shares[0], ramp_share=shares[1], rz_ohm=shares[2],
                      c2_f=shares[3] * 1e-12)

    # noise, an estimate from .noise
    title, lines = bench("dac_noise")
    found = figures_of(run("dac_noise", lines, title))
    spots = need(found, ["dac1_noise_100k_nv", "dac1_noise_1m_nv", "dac1_noise_16m_nv",
                         "rin_total_ohm", "rin_ota1_noise_10k_nv", "rin_ota1_noise_top_nv",
                         "rin_ota1_noise_top_hz"], "dac_noise")
    white, corner = white_and_corner(spots[4] * 1e-9, 1e4, spots[5] * 1e-9, spots[6])
    parameters.update(dac1_noise_100k_a=dac_noise_current(spots[0], spots[3]),
                      dac1_noise_1m_a=dac_noise_current(spots[1], spots[3]),
                      dac1_noise_16m_a=dac_noise_current(spots[2], spots[3]),
                      noise_white_v=white, noise_corner_hz=corner)

    # The corners carry no mismatch, and the slicer bench decides +/-0.1 mV
    # correctly at every corner, so the comparator's offset is taken as zero.
    parameters["comp_offset_v"] = 0.0

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is not finite")
    return parameters


def write_parameters(parameters, path, extra=None):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# model parameters from the block decks\n")
        for name, value in {**parameters, **(extra or {})}.items():
            handle.write(f"{name} {value:.9g}\n")


def loop_scale(parameters):
    """k, the loop filter's time scale against the plan: C1 R2 over its 245 ns."""
    return parameters["c1_f"] * parameters["r2_ohm"] / (10.5e-12 * 23.3e3)
