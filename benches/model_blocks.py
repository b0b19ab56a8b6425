# ==============================================================================
# model_blocks.py    Block runs that give the model its DAC and noise
# ==============================================================================
"""Short transistor runs at the corner and sample of the calling bench.

dac_shares() steps every group's bottom plates of the array in turn and reads
the top plates, which gives each group's charge share and, with the top plates
held, the absolute array capacitance. noise_estimates() runs .noise on the
comparators and on the sampling network. ngspice has no periodic noise
analysis and its devices are silent in transient, so every noise figure here
is an estimate from .noise, and its source line says so.

Each function returns (values, source): values keyed by the names of the
model's parameter file, and one line for its source entry. Anything that
cannot be read raises BlockError, so a run that went wrong never yields a
value.
"""
import math
import os
import re
import subprocess
from pathlib import Path

GROUPS = 11
GROUP_UNITS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1, 1)
SIDES = ("p", "n")
STEP_V = 0.3
TRIM_CENTRE = 16
UNSET = 1e99
MARK = "figure"

# Largest relative difference between two readings of one quantity: a
# step's rise and fall, the shares' sum and the whole side's step, the held
# charges of the rise and the fall
CHECK_TOLERANCE = 0.004
HELD_TOLERANCE = 0.01


class BlockError(RuntimeError):
    """A run that failed, or a figure that is missing, garbled or implausible."""


# ------------------------------------------------------------------ running

def run_deck(folder, name, text, minutes=10):
    """Run one deck in folder; its standard output and CPU-seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name} ran past {minutes} minutes") from None
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    if re.search(r"^\s*(Error|ERROR)\b|measure failed|simulation interrupted|Timestep too small|"
                 r"singular matrix|doAnalyses: .* failed", result.stdout + result.stderr, re.MULTILINE):
        raise BlockError(f"ngspice reported an error on {name}, see {log}")
    return result.stdout, cpu


def read_figures(output, names):
    """The value of every name from 'figure name = number' lines. Each name must
    appear exactly once with a finite number that no failed measure left at
    its preset."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{MARK} {re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
        if len(lines) != 1:
            raise BlockError(f"{name} appears {len(lines)} times in the run's output, not once")
        try:
            value = float(lines[0])
        except ValueError:
            raise BlockError(f"{name} = {lines[0]} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNSET / 10:
            raise BlockError(f"{name} = {lines[0]} was not measured")
        found[name] = value
    return found


def _measure(name, analysis, how):
    """Control lines of one checked measure, echoed as 'name = value'."""
    return [f"let {name} = {UNSET:g}",
            f"meas {analysis} {name} {how}",
            f'echo "{MARK} {name} = $&{name}"']


def _header_lines(header, netlist, options):
    return [f".include {header}", f".include {netlist}", f".option num_threads=1 {options}".rstrip(), ""]


def _supplies(vdd, vref):
    return ["* ---------------------------------------------------------------- supplies",
            f"Vsupply      vdd          0          {vdd:g}",
            f"Vreference   vref_source  0          {vref:g}",
            "Rreference   vref_source  vref_wire  10",
            "Lreference   vref_wire    vref       1n",
            "xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_ladder 0 ref_ladder",
            ""]


def view(netlist, seen=()):
    """extracted where the netlist, or a file it includes, holds the cdac as
    Magic extracted it."""
    path = Path(netlist)
    if path in seen:
        return "schematic"
    text = path.read_text()
    if re.search(r"^\*\s*cdac, extracted", text, re.MULTILINE):
        return "extracted"
    for included in re.findall(r"^\.include\s+\"?([^\s\"]+)", text, re.MULTILINE | re.IGNORECASE):
        included = Path(included) if Path(included).is_absolute() else path.parent / included
        if included.is_file() and view(included, (*seen, path)) == "extracted":
            return "extracted"
    return "schematic"


def _trim_pins(code=TRIM_CENTRE):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(5))


# ------------------------------------------------------------------ DAC shares

HELD_START_NS = 3.0
HELD_SLOT_NS = 6.0
RELEASE_NS = HELD_START_NS + 2 * HELD_SLOT_NS
SHARE_START_NS = RELEASE_NS + 3.0
SHARE_SLOT_NS = 3.0
EDGE_NS = 0.1


def _share_slots():
    """(side, group) of each slot with the top plates released; group None
    steps every group of the side together."""
    return [(side, group) for side in SIDES for group in range(GROUPS)] + [(side, None) for side in SIDES]


def dac_deck(header, netlist, vdd, vref):
    """One transient of the array with the SAR comparator's input stage.

    With the top plates held by the comparator's reset switches, all bottom
    plates of one side step by STEP_V and back, and the charge that flows from
    vcm_t through the resets is the array's capacitance to its top plate.
    With the resets open, each group of each side steps in turn, and then the
    whole side, and the top plate's step over STEP_V is the group's share.
    Every bottom plate sits at 0 V through 50 ohm between its steps.
    """
    held = {(side, None): HELD_START_NS + HELD_SLOT_NS * index for index, side in enumerate(SIDES)}
    shares = {slot: SHARE_START_NS + SHARE_SLOT_NS * index for index, slot in enumerate(_share_slots())}
    stop = SHARE_START_NS + SHARE_SLOT_NS * len(shares) + 1.0

    lines = ["foreflash-sar model_blocks: DAC group shares and array capacitance",
             *_header_lines(header, netlist, "klu reltol=1e-4"),
             *_supplies(vdd, vref),
             "* ---------------------------------------------------------------- controls through kit buffers",
             f"Vphi         phi_source   0          pwl(0 {vdd:g} {RELEASE_NS:g}n {vdd:g} "
             f"{RELEASE_NS + EDGE_NS:g}n 0)",
             "xphi phi_source 0 0 vdd vdd phi_se sky130_fd_sc_hd__buf_2",
             f"Vpreamp      preamp_source 0         {vdd:g}",
             "xpreamp preamp_source 0 0 vdd vdd preamp_on sky130_fd_sc_hd__buf_2",
             "Vfire        fire         0          0",
             "* the resets draw vcm_t through this ammeter",
             "Vcharge      vcm_ladder   vcm_t      0",
             "",
             "* ---------------------------------------------------------------- bottom-plate steps, 50 ohm a group"]
    for side in SIDES:
        for group in range(GROUPS):
            starts = [held[(side, None)] + HELD_SLOT_NS / 3, shares[(side, group)] + SHARE_SLOT_NS / 3,
                      shares[(side, None)] + SHARE_SLOT_NS / 3]
            points = ["0 0"]
            for start in sorted(starts):
                width = HELD_SLOT_NS / 3 if start < RELEASE_NS else SHARE_SLOT_NS / 3
                points += [f"{start:.3f}n 0", f"{start + EDGE_NS:.3f}n {STEP_V:g}",
                           f"{start + width:.3f}n {STEP_V:g}", f"{start + width + EDGE_NS:.3f}n 0"]
            lines += [f"Vstep_{side}{group} step_{side}{group} 0 pwl(" + " ".join(points) + ")",
                      f"Rstep_{side}{group} step_{side}{group} b{side}{group} 50"]
    bottoms = " ".join(f"b{side}{group}" for side in SIDES for group in range(GROUPS))
    lines += ["",
              "* ---------------------------------------------------------------- array and comparator",
              f"xdac top_p top_n {bottoms} 0 cdac",
              f"xsar top_p top_n vcm_t vref phi_se preamp_on fire {_trim_pins()} q vdd 0 sar_comp",
              "",
              ".control",
              "save v(top_p) v(top_n) i(vcharge)",
              f"tran 10p {stop:.3f}n"]

    for (side, _), start in held.items():
        third = HELD_SLOT_NS / 3
        lines += _measure(f"held_{side}_rise", "tran",
                          f"integ i(vcharge) from={start + third:.3f}n to={start + 2 * third:.3f}n")
        lines += _measure(f"held_{side}_fall", "tran",
                          f"integ i(vcharge) from={start + 2 * third:.3f}n to={start + 3 * third:.3f}n")
    for (side, group), start in shares.items():
        label = f"top_{side}_{'all' if group is None else group}"
        third = SHARE_SLOT_NS / 3
        for name, at in (("before", start + third - 0.05), ("up", start + 2 * third - 0.05),
                         ("down", start + 3 * third - 0.05)):
            lines += _measure(f"{label}_{name}", "tran", f"find v(top_{side}) at={at:.3f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dac_figure_names():
    names = [f"held_{side}_{edge}" for side in SIDES for edge in ("rise", "fall")]
    for side, group in _share_slots():
        label = f"top_{side}_{'all' if group is None else group}"
        names += [f"{label}_{name}" for name in ("before", "up", "down")]
    return names


def _step_share(figures, label):
    """Top-plate step over STEP_V, from the rise and the fall, which must agree."""
    rise = figures[f"{label}_up"] - figures[f"{label}_before"]
    fall = figures[f"{label}_up"] - figures[f"{label}_down"]
    if rise <= 0 or fall <= 0:
        raise BlockError(f"{label}: the top plate stepped by {rise * 1e3:.3f} and {fall * 1e3:.3f} mV, "
                         f"not with the bottom plates")
    if abs(rise - fall) > CHECK_TOLERANCE * (rise + fall) / 2 + 2e-6:
        raise BlockError(f"{label}: rise {rise * 1e3:.3f} mV and fall {fall * 1e3:.3f} mV differ")
    return (rise + fall) / 2 / STEP_V


def dac_values(figures):
    """Parameter values from the figures of dac_deck's run.

    The shares are the top plate's steps over STEP_V. The array capacitance
    is the charge of the held steps over STEP_V, and the parasitic is the
    remainder of the array over the sum of the shares.
    """
    values = {}
    for side in SIDES:
        shares = [_step_share(figures, f"top_{side}_{group}") for group in range(GROUPS)]
        together = _step_share(figures, f"top_{side}_all")
        total = sum(shares)
        if abs(total - together) > CHECK_TOLERANCE * together:
            raise BlockError(f"side {side}: shares sum to {total:.5f} but the whole side stepped "
                             f"{together:.5f}")
        if not 0.5 < total < 1.0 + CHECK_TOLERANCE:
            raise BlockError(f"side {side}: shares sum to {total:.5f}, outside 0.5 to 1")
        rise, fall = figures[f"held_{side}_rise"], figures[f"held_{side}_fall"]
        if rise >= 0 or fall <= 0:
            raise BlockError(f"side {side}: held charges {rise:.4g} and {fall:.4g} C have the wrong signs")
        if abs(rise + fall) > HELD_TOLERANCE * abs(rise - fall):
            raise BlockError(f"side {side}: held charges {rise:.4g} and {fall:.4g} C differ")
        array = (fall - rise) / 2 / STEP_V
        for group, share in enumerate(shares):
            values[f"share_{side}_{group}"] = share
        values[f"array_{side}_f"] = array
        # a sum a rounding above one is no parasitic
        values[f"parasitic_{side}_f"] = max(array / total - array, 0.0)
    return values


def dac_shares(folder, header, netlist, vdd, vref, minutes=10):
    """Shares, array and parasitic capacitance of both sides, and a source line."""
    output, cpu = run_deck(folder, "model_dac", dac_deck(header, netlist, vdd, vref), minutes)
    values = dac_values(read_figures(output, dac_figure_names()))
    source = (f"dac_shares: share_*, array_*_f, parasitic_*_f from a {STEP_V:g} V bottom-plate step of each "
              f"group through 50 ohm, array from the charge through the held resets; {view(netlist)} cdac, "
              f"{Path(header).stem}, {cpu:.1f} CPU-s")
    return values, source


# ------------------------------------------------------------------ noise

NOISE_LOW_HZ = 1e5
SAMPLING_BAND_HZ = (1e3, 1e12)
POINTS_A_DECADE = 20
FLASH_PROBE = 4

# Boosted sampler gate while tracking, vin plus this share of vdd: 1.5 pF
# over 0.2 pF of switch gates
BOOST_SHARE = 0.86

# Holds a floating top plate at vcm_t for the operating point alone
FLOAT_BIAS_OHM = 1e11


def noise_band_hz(decision_s):
    """Noise bandwidth of a comparator that integrates for decision_s."""
    if not decision_s > 0:
        raise BlockError(f"decision time {decision_s} s is not positive")
    high = 1 / (2 * decision_s)
    if high <= 10 * NOISE_LOW_HZ:
        raise BlockError(f"decision time {decision_s} s leaves no band above {NOISE_LOW_HZ:g} Hz")
    return NOISE_LOW_HZ, high


def _deciding_latch(instance, vdd):
    """The latch in the middle of its integration: tail on, the input pair's
    drains held at half the supply and the latch outputs at 0 V, where every
    decision starts. The pair's drain current is the sum of the currents into
    its drain node and, through the cascode, into its output, so an output
    node reads the difference of the two sides' pair currents (1 V per mA)."""
    lines = [f"Vdrain_{instance}_p {instance}.cascp 0 {vdd / 2:g}",
             f"Vdrain_{instance}_n {instance}.cascn 0 {vdd / 2:g}",
             f"Vhold_{instance}_p {instance}.outp 0 0",
             f"Vhold_{instance}_n {instance}.outn 0 0"]
    chain = [("drain", "p", 1000), ("hold", "p", 1000), ("drain", "n", -1000), ("hold", "n", -1000)]
    nodes = [f"{instance}_out"] + [f"{instance}_read{index}" for index in range(1, len(chain))] + ["0"]
    for index, (kind, side, gain) in enumerate(chain):
        lines.append(f"Hread_{instance}_{kind}_{side} {nodes[index]} {nodes[index + 1]} "
                     f"V{kind}_{instance}_{side} {gain}")
    return lines


def comparator_deck(header, netlist, vdd, vref, sar_band, flash_band):
    """The SAR comparator and one flash comparator at their deciding points.

    Each input source sits where the comparator's input is: between vcm_t and
    the SAR comparator's positive top plate, and between tap 4 and the flash
    comparator's positive tap, whose plates the tap switches join to it while
    the flash decides. The flash top plates float on FLOAT_BIAS_OHM.
    """
    trim = _trim_pins()
    lines = ["foreflash-sar model_blocks: comparator noise at the deciding point",
             *_header_lines(header, netlist, "sparse"),
             *_supplies(vdd, vref),
             "* ---------------------------------------------------------------- SAR comparator",
             "Vsar_in sar_top vcm_ladder dc 0 ac 1",
             f"xsar sar_top vcm_ladder vcm_ladder vref 0 vdd vdd {trim} sar_q vdd 0 sar_comp",
             *_deciding_latch("xsar", vdd),
             "",
             "* ---------------------------------------------------------------- flash comparator",
             "Vflash_in flash_tap t4 dc 0 ac 1",
             f"xflash flash_bp flash_bn flash_tap t4 vcm_ladder vref 0 vdd vdd {trim} flash_q vdd 0 flash_comp",
             f"Rfloat_p xflash.top_p vcm_ladder {FLOAT_BIAS_OHM:g} noisy=0",
             f"Rfloat_n xflash.top_n vcm_ladder {FLOAT_BIAS_OHM:g} noisy=0",
             *_deciding_latch("xflash", vdd),
             "",
             ".control",
             "op",
             *_measure_op("sar_current", "i(vdrain_xsar_p) + i(vhold_xsar_p)"),
             *_measure_op("flash_current", "i(vdrain_xflash_p) + i(vhold_xflash_p)"),
             "ac lin 3 50meg 200meg",
             *_measure("flash_gain", "ac", "find vm(xflash.top_p) at=100meg"),
             f"noise v(xsar_out) vsar_in dec {POINTS_A_DECADE} {sar_band[0]:g} {sar_band[1]:g}",
             "setplot noise2",
             f"let sar_input = inoise_total",
             f'echo "{MARK} sar_input = $&sar_input"',
             f"noise v(xflash_out) vflash_in dec {POINTS_A_DECADE} {flash_band[0]:g} {flash_band[1]:g}",
             "setplot noise4",
             f"let flash_input = inoise_total",
             f'echo "{MARK} flash_input = $&flash_input"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def _measure_op(name, expression):
    return [f"let {name} = {expression}", f'echo "{MARK} {name} = $&{name}"']


def sampling_deck(header, netlist, vdd, vref, dac, flash_gain):
    """The sampling network while it tracks, for the charge it holds.

    The bootstrapped gates are held at their boosted level and the top plates
    at vcm_t through the comparators' resets. The charge that the top plate
    keeps when phi_se falls, over the array, is the input-referred sample:
    (v(top) - sum of share x v(bottom)) / sum of shares on each side, and
    (v(top) - gain x v(bottom)) / gain for the flash comparator's plates.
    """
    boost = 0.6 + BOOST_SHARE * vdd
    lines = ["foreflash-sar model_blocks: sampled noise of the DAC and flash plates",
             *_header_lines(header, netlist, "sparse"),
             *_supplies(vdd, vref),
             "* ---------------------------------------------------------------- input, 50 ohm a side",
             "Vin_p in_p_source 0 dc 0.6 ac 1",
             "Vin_n in_n_source 0 dc 0.6",
             "* the source's own noise is not the macro's",
             "Rin_p in_p_source in_p 50 noisy=0",
             "Rin_n in_n_source in_n 50 noisy=0",
             "",
             "* ---------------------------------------------------------------- samplers tracking",
             "xsample_p in_p vdd " + " ".join(f"dp{g}" for g in range(GROUPS)) + " "
             + " ".join(f"fp{k}" for k in range(1, 8)) + " vdd 0 sampler",
             "xsample_n in_n vdd " + " ".join(f"dn{g}" for g in range(GROUPS)) + " "
             + " ".join(f"fn{k}" for k in range(1, 8)) + " vdd 0 sampler",
             "* the boost capacitor holds the gate in a frame, which an operating point cannot",
             f"Vboost_p xsample_p.gate 0 {boost:g}",
             f"Vboost_n xsample_n.gate 0 {boost:g}",
             "",
             "* ---------------------------------------------------------------- array, drivers off",
             "xdac top_p top_n " + " ".join(f"dp{g}" for g in range(GROUPS)) + " "
             + " ".join(f"dn{g}" for g in range(GROUPS)) + " 0 cdac",
             "xdrive " + " ".join(["0"] * 21) + " " + " ".join(f"dp{g}" for g in range(GROUPS)) + " "
             + " ".join(f"dn{g}" for g in range(GROUPS)) + " vref vdd 0 cdac_drive",
             "",
             "* ---------------------------------------------------------------- comparators, resets on",
             f"xsar top_p top_n vcm_ladder vref vdd vdd 0 {_trim_pins()} sar_q vdd 0 sar_comp",
             f"xflash fp{FLASH_PROBE} fn{FLASH_PROBE} t4 t4 vcm_ladder vref vdd 0 0 {_trim_pins()} flash_q vdd 0 "
             "flash_comp"]
    lines += [f"XCF{side}{k} f{side}{k} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
              for side in SIDES for k in range(1, 8) if k != FLASH_PROBE]
    for side in SIDES:
        total = sum(dac[f"share_{side}_{g}"] for g in range(GROUPS))
        bottoms = " + ".join(f"{dac[f'share_{side}_{g}']:.6g} * v(d{side}{g})" for g in range(GROUPS))
        lines.append(f"Bsar_{side} sar_{side} 0 V = (v(top_{side}) - ({bottoms})) / {total:.6g}")
        lines.append(f"Bflash_{side} flash_{side} 0 V = (v(xflash.top_{side}) - {flash_gain:.6g} * "
                     f"v(f{side}{FLASH_PROBE})) / {flash_gain:.6g}")
    lines += ["Bsar sar_out 0 V = v(sar_p) - v(sar_n)",
              "Bflash flash_out 0 V = v(flash_p) - v(flash_n)",
              "",
              ".control",
              f"noise v(sar_out) vin_p dec {POINTS_A_DECADE // 2} {SAMPLING_BAND_HZ[0]:g} {SAMPLING_BAND_HZ[1]:g}",
              "setplot noise2",
              "let sar_sampled = onoise_total",
              f'echo "{MARK} sar_sampled = $&sar_sampled"',
              f"noise v(flash_out) vin_p dec {POINTS_A_DECADE // 2} {SAMPLING_BAND_HZ[0]:g} {SAMPLING_BAND_HZ[1]:g}",
              "setplot noise4",
              "let flash_sampled = onoise_total",
              f'echo "{MARK} flash_sampled = $&flash_sampled"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def noise_values(comparators, sampled, dac):
    """sar_noise_v, flash_noise_v and sampling_noise_v from the two runs.

    The SAR comparator's noise is read at its top plates, so it is divided by
    the DAC's mean share sum to reach the ADC input. The flash comparator's
    input source already sits at the ADC input, and its own plates' sampled
    noise is added to it.
    """
    for name in ("sar_current", "flash_current"):
        if not comparators[name] > 1e-6:
            raise BlockError(f"{name} = {comparators[name]:.3g} A: the latch is not at its deciding point")
    if not 0.3 < comparators["flash_gain"] < 1.0:
        raise BlockError(f"flash plate gain {comparators['flash_gain']:.4f} is outside 0.3 to 1")
    attenuation = sum(dac[f"share_{side}_{g}"] for side in SIDES for g in range(GROUPS)) / len(SIDES)
    figures = {"sar_input": comparators["sar_input"], "flash_input": comparators["flash_input"],
               "sar_sampled": sampled["sar_sampled"], "flash_sampled": sampled["flash_sampled"]}
    for name, value in figures.items():
        if not 0 < value < 0.1:
            raise BlockError(f"{name} = {value:.4g} V rms is not a plausible noise")
    return {"sar_noise_v": figures["sar_input"] / attenuation,
            "flash_noise_v": math.hypot(figures["flash_input"], figures["flash_sampled"]),
            "sampling_noise_v": figures["sar_sampled"]}


def noise_estimates(folder, header, netlist, vdd, vref, dac, sar_decision_s, flash_decision_s, minutes=10):
    """Noise estimates from .noise at the ADC input, and a source line.

    sar_noise_v and flash_noise_v are each comparator's input-referred noise
    at its deciding point, integrated from NOISE_LOW_HZ to 1 / (2 x its
    decision time), the band of a latch that integrates for that time.
    flash_noise_v also holds the sampled noise of the flash comparator's own
    plates. sampling_noise_v is the charge that the DAC's top plates keep when
    the resets open, from the noise of the tracking samplers and resets,
    integrated to 1 THz. dac is what dac_shares() returned at the same corner
    and sample. These are estimates, not transient noise.
    """
    sar_band = noise_band_hz(sar_decision_s)
    flash_band = noise_band_hz(flash_decision_s)
    output, cpu_comparators = run_deck(folder, "model_comparator_noise",
                                       comparator_deck(header, netlist, vdd, vref, sar_band, flash_band), minutes)
    comparators = read_figures(output, ["sar_current", "flash_current", "flash_gain", "sar_input", "flash_input"])
    output, cpu_sampled = run_deck(folder, "model_sampled_noise",
                                   sampling_deck(header, netlist, vdd, vref, dac, comparators["flash_gain"]), minutes)
    sampled = read_figures(output, ["sar_sampled", "flash_sampled"])
    values = noise_values(comparators, sampled, dac)
    source = (f"noise_estimates: sar_noise_v, flash_noise_v, sampling_noise_v are estimates from .noise, "
              f"comparators at their deciding point over {NOISE_LOW_HZ:g} Hz to 1/(2 x decision time) "
              f"(SAR {sar_decision_s * 1e9:.3g} ns, flash {flash_decision_s * 1e9:.3g} ns), sampled charge "
              f"of the tracking plates; {view(netlist)} cdac, {Path(header).stem}, "
              f"{cpu_comparators + cpu_sampled:.1f} CPU-s")
    return values, source
