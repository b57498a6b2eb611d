"""Model bench: the blocks on transistors at one corner, their parameters into the real-number model,
and the model's SNDR and transition levels against the transistors'."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from adc_codes import BenchDataError
from model_levels import read_lines

ROOT = Path(__file__).resolve().parent.parent
COMPARATORS = 15
TRIM_LARGEST = 31
BOLTZMANN = 1.380649e-23
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# hold capacitance per side, the fifteen preamp inputs and the input column, from the plan's budget
HOLD_FARAD = 0.45e-12


def trim_pins(code):
    """Pin word of a signed trim code: sign on bit 5 (set for zero and up), magnitude on bits 4 to 0."""
    return (32 + code) if code >= 0 else -code


def corner(title):
    """Title, the corner's models and options, and the cells, as signoff gives them."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return f"{title}\n{header}\n{netlist}\n"


def deck(title, body, extra=""):
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / STDCELL_SPICE
    return (corner(title) + f".include {stdcells}\n.include {ROOT / 'spice' / 'comparator_array.spice'}\n"
            f"{extra}\n{body}")


def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    # the transitions deck pauses its own transient, which ngspice reports as an interruption
    if result.returncode != 0 or re.search(r"^\s*Error|Timestep too small|due to error", output,
                                           re.MULTILINE | re.IGNORECASE):
        raise BenchDataError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return output


def read_trim(path, residuals=None):
    """Thresholds at code 0, chosen codes and the static shift table from the trim deck; the residuals
    after trim go into the dict given, where the file has them."""
    thresholds, codes, shifts = {}, {}, {}
    residuals = {} if residuals is None else residuals
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "threshold_mv" and len(fields) == 3:
                table, key, value = thresholds, int(fields[1]), float(fields[2])
            elif fields[0] == "trim_code" and len(fields) == 3:
                table, key, value = codes, int(fields[1]), int(round(float(fields[2])))
            elif fields[0] == "trim_shift_mv" and len(fields) == 4:
                table, key, value = shifts, (int(fields[1]), int(round(float(fields[2])))), float(fields[3])
            elif fields[0] == "residual_mv" and len(fields) == 3:
                table, key, value = residuals, int(fields[1]), float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise BenchDataError(f"{path} line {number}: cannot read {line!r}") from None
        comparator, code = (key if isinstance(key, tuple) else (key, value if table is codes else 0))
        if not 1 <= comparator <= COMPARATORS or abs(code) > TRIM_LARGEST or not math.isfinite(value):
            raise BenchDataError(f"{path} line {number}: {line!r} is out of range")
        if key in table:
            raise BenchDataError(f"{path} line {number}: {fields[0]} {fields[1]} given twice")
        table[key] = value
    for k in range(1, COMPARATORS + 1):
        if k not in thresholds or k not in codes:
            raise BenchDataError(f"{path}: comparator {k} has no threshold or code")
        for code in range(-TRIM_LARGEST, TRIM_LARGEST + 1):
            if (k, code) not in shifts:
                raise BenchDataError(f"{path}: comparator {k} has no shift at code {code}")
    return thresholds, codes, shifts


def trim_run(folder):
    text = (ROOT / "benches" / "trim.sp").read_text().split("\n", 1)
    if "\nvmodel model 0 0\n" not in text[1]:
        raise BenchDataError("benches/trim.sp has no model switch")
    body = text[1].replace("\nvmodel model 0 0\n", "\nvmodel model 0 1\n")
    run_ngspice(folder, "trim", corner(text[0]) + body)
    return read_trim(folder / "trim_results.txt")


def transition_run(folder, codes, centres_mv):
    pins = []
    for k in range(1, COMPARATORS + 1):
        word = trim_pins(codes[k])
        for bit in range(6):
            level = "{vdd}" if (word >> bit) & 1 else "0"
            pins.append(f"vtrim{k}_{bit} trim{k}_{bit} 0 {level}")
    thresholds = " ".join(f"threshold{k}={centres_mv[k] * 1e-3:.6e}" for k in range(1, COMPARATORS + 1))
    extra = "\n".join(pins) + f"\n.param {thresholds}\n"
    body = (ROOT / "benches" / "model_transitions.sp").read_text()
    output = run_ngspice(folder, "transitions", deck("flash_adc transition levels", body, extra))

    gain = re.search(r"^gain (\S+)$", output, re.MULTILINE)
    offset = re.search(r"^offset_mv (\S+)$", output, re.MULTILINE)
    levels = {int(k): (float(value), float(edge)) for k, value, edge in
              re.findall(r"^level (\d+) (\S+) (\S+)$", output, re.MULTILINE)}
    if not gain or not offset or sorted(levels) != list(range(1, COMPARATORS + 1)):
        raise BenchDataError("transitions: the deck printed no gain, offset or levels")
    return float(gain.group(1)), float(offset.group(1)), levels


NOISE_BODY = """
* preamp of comparator 8 at its threshold, both inputs at the common mode
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vpd pd 0 0
vrefp refp_src 0 0.85
vrefn refn_src 0 0.65
rrefp refp_src refp 20
rrefn refn_src refn 20
xladder vdd 0 refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
ibias vdrv ibias 50u
rbias vdrv ibias 1meg
xbias vdd 0 ibias pd nbias bias
vcm cm 0 0.75
vdiff diff 0 0 ac 1
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
rinp inp_src inp 100
rinn inn_src inn 100
vtrim5 trim5 0 {vdd}
vtrim0 trim0 0 0
xpreamp vdd 0 inp inn tap8 tap8 nbias trim5 trim0 trim0 trim0 trim0 trim0 outp outn slice_preamp
.control
noise v(outp,outn) vdiff dec 20 1e6 20e9
* output noise over the whole band, referred to the input by the gain at low frequency: the
* input-referred density rises above the preamp's bandwidth and is not integrated
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let input_rms_mv = 1e3 * noise2.onoise_total / gain
echo input_noise_mv $&input_rms_mv
.endc
.end
"""


def noise_run(folder, temperature):
    """Input-referred noise of the preamp from .noise, with the hold's kT/C on both sides; an estimate,
    because ngspice has no periodic noise analysis."""
    output = run_ngspice(folder, "noise", deck("flash_adc preamp noise", NOISE_BODY))
    match = re.search(r"^input_noise_mv (\S+)$", output, re.MULTILINE)
    if not match or not math.isfinite(float(match.group(1))):
        raise BenchDataError("noise: the deck printed no input noise")
    preamp_mv = float(match.group(1))
    hold_mv = 1e3 * math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / HOLD_FARAD)
    return math.hypot(preamp_mv, hold_mv), preamp_mv, hold_mv


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    thresholds, codes, shifts = trim_run(work / "trim")
    trimmed = {k: thresholds[k] + shifts[(k, codes[k])] for k in thresholds}
    gain, offset, levels = transition_run(work / "transitions", codes, trimmed)
    noise_mv, preamp_mv, hold_mv = noise_run(work / "noise", temperature)

    params = [f"th_gain {gain:.6f}", f"th_offset_mv {offset:.4f}", f"noise_mv {noise_mv:.4f}"]
    params += [f"threshold_mv {k} {thresholds[k]:.4f}" for k in sorted(thresholds)]
    params += [f"trim_code {k} {codes[k]}" for k in sorted(codes)]
    params += [f"trim_shift_mv {k} {code} {shifts[(k, code)]:.4f}" for k, code in sorted(shifts)]
    (work / "model.params").write_text("\n".join(params) + "\n")
    (work / "transistor_levels.txt").write_text(
        "".join(f"{k} {levels[k][0]:.4f}\n" for k in sorted(levels)))

    summary = [f"track-and-hold gain {gain:.5f}, offset {offset:.3f} mV",
               f"noise {noise_mv:.3f} mV rms (preamp {preamp_mv:.3f}, hold kT/C {hold_mv:.3f}), an estimate",
               "comparator  code  threshold at 0  after trim  level on transistors"]
    summary += [f"{k:10d} {codes[k]:5d} {thresholds[k]:14.3f} {trimmed[k]:11.3f} {levels[k][0]:21.3f}"
                + ("  at the window edge" if levels[k][1] else "") for k in sorted(levels)]
    (work / "model_summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)

    for command in (["bash", str(ROOT / "scripts" / "model_run.sh"), str(work / "model.params"),
                     str(work / "uniform")],
                    [sys.executable, str(ROOT / "scripts" / "model_levels.py"), str(work / "model.params"),
                     str(work / "transistor_levels.txt")]):
        result = subprocess.run(command, capture_output=True, text=True)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise BenchDataError(f"{Path(command[1]).name} failed")
        print(result.stdout, end="")


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
