"""Mismatch bench: one deck a sample measures the signal path, and the chip model turns its gains into rejection."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FIRST_WINDOW = (5e-9, 15e-9)
SECOND_WINDOW = (30e-9, 130e-9)
FIRST_TONES = [5.4e9, 5.9e9, 500e6, 11.3e9]
IMAGE_TONES = [5.4e9, 4.9e9, 500e6, 10.3e9]
SECOND_TONES = [490e6, 500e6, 470e6, 10e6, 20e6, 990e6, 960e6, 5.4e9]
PASS_DB = 28
# A core whose out_p is wired to the other side of its load enters with the opposite sign
WIRING = {"ii": ("i", 1), "iq": ("i", 1), "qq": ("q", -1), "qi": ("q", 1)}


def ac_results(text):
    """The load network at 10 MHz for a unit current pattern into IF2 I and into IF2 Q, read at the IF
    load (t_i, t_q) and at the I and Q path outputs (z_OUTPUT INPUT)."""
    def complex_pair(tag, real, imaginary):
        try:
            return complex(float(real), float(imaginary))
        except ValueError:
            raise MeasureError(f"the .ac result {tag} is not a number: {real} {imaginary}") from None

    found = {}
    for tag, real, imaginary in re.findall(r"(?m)^ac_([iq])\s+(\S+)\s+(\S+)\s*$", text):
        found[f"t_{tag}"] = complex_pair(f"ac_{tag}", real, imaginary)
    for tag, *parts in re.findall(r"(?m)^paths_([iq])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        found[f"z_i{tag}"] = complex_pair(f"paths_{tag}", *parts[:2])
        found[f"z_q{tag}"] = complex_pair(f"paths_{tag}", *parts[2:])
    if set(found) != {"t_i", "t_q", "z_ii", "z_qi", "z_iq", "z_qq"}:
        raise MeasureError("the .ac results for both current patterns are missing from the log")
    return found


def parameters(folder, text):
    """Block gains for the chip model.

    An upper-sideband gain is output over input phasor; a lower-sideband gain is output over the
    conjugate of the input phasor, since a tone below the LO comes out with its phase reversed.
    """
    def tone(data, name, frequency, window, tones):
        return measure.phasor(*data[name], frequency, *window, tones=tones)

    first = measure.read_wrdata(Path(folder) / "first_stage.txt", ["rf", "if1i", "if1q", "lo1i", "lo1q"])
    second = measure.read_wrdata(Path(folder) / "first_image.txt", ["rf", "if1i", "if1q"])
    desired = tone(first, "rf", 5.9e9, FIRST_WINDOW, FIRST_TONES)
    image = tone(second, "rf", 4.9e9, FIRST_WINDOW, IMAGE_TONES).conjugate()
    values = {"lo1_i": tone(first, "lo1i", 5.4e9, FIRST_WINDOW, FIRST_TONES),
              "lo1_q": tone(first, "lo1q", 5.4e9, FIRST_WINDOW, FIRST_TONES)}
    for path in ("i", "q"):
        values[f"h_{path}"] = tone(first, f"if1{path}", 500e6, FIRST_WINDOW, FIRST_TONES) / desired
        values[f"g_{path}"] = tone(second, f"if1{path}", 500e6, FIRST_WINDOW, IMAGE_TONES) / image

    ac = ac_results(text)
    data = measure.read_wrdata(Path(folder) / "second_stage.txt", ["x_i", "x_q", "j_ii", "j_qq", "j_iq", "j_qi", "lo2i", "lo2q"])
    upper = {path: tone(data, f"x_{path}", 500e6, SECOND_WINDOW, SECOND_TONES) for path in ("i", "q")}
    lower = {path: tone(data, f"x_{path}", 470e6, SECOND_WINDOW, SECOND_TONES).conjugate() for path in ("i", "q")}
    for core, (path, sign) in WIRING.items():
        values[f"k_{core}"] = sign * tone(data, f"j_{core}", 10e6, SECOND_WINDOW, SECOND_TONES) / upper[path]
        values[f"m_{core}"] = sign * tone(data, f"j_{core}", 20e6, SECOND_WINDOW, SECOND_TONES) / lower[path]
    values |= {"lo2_i": tone(data, "lo2i", 490e6, SECOND_WINDOW, SECOND_TONES),
               "lo2_q": tone(data, "lo2q", 490e6, SECOND_WINDOW, SECOND_TONES)} | ac
    return values


def run_model(folder, values, extra=()):
    """The chip model's figures for a parameter set; extra holds more plusargs (deliberate errors)."""
    vvp = Path(folder) / "imagemixer_model.vvp"
    if not vvp.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(decks.ROOT / "model" / "imagemixer_model.sv")], check=True)
    arguments = [f"+{name}_{part}={getattr(value, part):.12e}" for name, value in values.items() for part in ("real", "imag")]
    arguments = [argument.replace("_real=", "_re=").replace("_imag=", "_im=") for argument in arguments]
    arguments.append(f"+pass_db={PASS_DB}")
    if not extra:
        (Path(folder) / "model.args").write_text("\n".join(arguments) + "\n")
    done = subprocess.run(["vvp", "-N", str(vvp), *arguments, *extra], capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode != 0 or not {"irr1_db", "irr2_db", "both_pass"} <= set(figures):
        raise MeasureError(f"the chip model failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return {name: float(value) for name, value in figures.items()}


def quad_names(control, netlist):
    """Probe names of the second-mixer quads for the netlist at hand: flat when drawn, nested as schematic."""
    if re.search(r"(?im)^\.subckt\s+second_mixer_core\b", Path(netlist).read_text()):
        return [re.sub(r"\.x(ii|qq|iq|qi)_xq(\d)\.", r".x\1.xq\2.", line) for line in control]
    return control


# The second stage as the model bench measures it: LO1 keeps running, so its feedthrough on the IF1
# nodes loads the cores as in the chain, at a step that follows 5.4 GHz
LO1_OFF = "alterparam lo1_on=0"
SECOND_STAGE_RUN = ("tran 40p 130n", "tran 5p 130n")


def with_lo1_running(control):
    """The control lines with LO1 left on through the second-stage run."""
    if control.count(LO1_OFF) != 1 or control.count(SECOND_STAGE_RUN[0]) != 1:
        raise MeasureError("the mismatch deck's second-stage run is not as expected: one LO1 switch-off and one 130 ns run")
    return [SECOND_STAGE_RUN[1] if line == SECOND_STAGE_RUN[0] else line for line in control if line != LO1_OFF]


def sample_deck(folder, netlist, lo1_running=False):
    """The bench deck for one sample, with the quads named as the netlist names them."""
    deck_text = (decks.ROOT / "benches" / "mismatch.sp").read_text()
    control = deck_text[deck_text.index(".control") + len(".control"):deck_text.index(".endc")].strip().splitlines()
    control = [line.strip() for line in control]
    if lo1_running:
        control = with_lo1_running(control)
    return decks.write(folder, "mismatch", "Mismatch bench, one sample", decks.body(decks.ROOT / "benches" / "mismatch.sp"),
                       quad_names(control, netlist), top=False)


def model_figures(folder, log):
    """The block parameters of a finished sample deck, and the chip model's figures from them."""
    values = parameters(folder, Path(log).read_text(errors="replace"))
    figures = run_model(folder, values)
    return values, figures | {"lo1_quadrature_deg": measure.phase_difference_deg(values["lo1_i"], values["lo1_q"]),
                              "first_split_db": measure.db(abs(values["h_i"]) / abs(values["h_q"]))}


def main():
    folder, _, netlist = decks.environment()
    (log,), cpu = decks.run_all([sample_deck(folder, netlist)])
    _, figures = model_figures(folder, log)
    measure.print_figures(figures | {"ngspice_cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"mismatch: {error}")
