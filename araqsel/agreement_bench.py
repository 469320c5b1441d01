"""Image rejection of the model against the transistors, on one mismatch sample."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from araqsel import mismatch_post, model, pairing, path_fit, spectrum
from araqsel.bias_bench import BenchError, environment, run_deck

SEL = 0
# A driver imbalance between the pairs leaks about 57 dB through the tracking of the I
# paths, well above the transient's numerical floor.
SOURCE_I = "1k"
SOURCE_Q = "100"

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = "benches/cosim/araqsel_phase_gen_cosim.spice"
INCLUDES = ("circuits/araqsel_analog.spice", "benches/fixture.sp", "benches/clock_rtl.sp",
            "benches/next_stage.sp")
STIMULUS = "benches/stimulus.sp"

SIGNALS = "v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm)"

BODY = """
XLOGIC vddd 0 clk rst_n sel
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n
+ hld_a hld_b sh_q mux_i mux_a mux_b cm1 cm2 iq frame
+ araqsel_phase_gen_cosim vdd={{vdd}}
XANALOG vdda 0 iip iin qip qin outp outn vcm ibias trim0 trim1 trim2 trim3
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i
+ bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n hld_a hld_b sh_q
+ mux_i mux_a mux_b cm1 cm2
+ araqsel_analog
BOUTD outd 0 v=v(outp)-v(outn)

.option klu
{tran}

.control
set num_threads=1
save {signals}
run
set wr_singlescale
set wr_vecnames
wrdata {table} {signals}
.endc
.end
"""

TRAN = ".tran 1n {tend} 0 1n"
TABLE = "agreement.dat"
TONE_WINDOW = 4
# 937.5 kHz at 10 MS/s is bin 3 of 32
INPUT_BIN = 3


def stimulus(text, values):
    """The shared stimulus with some of its parameters set."""
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"the stimulus has no single .param {name}")
    return text


def deck(root, kit, header, netlist, folder):
    root = Path(root)
    cosim = (root / COSIM).read_text().replace("$ROOT", str(root))
    (Path(folder) / "phase_gen_cosim.spice").write_text(cosim)
    source = stimulus((root / STIMULUS).read_text(),
                      {"mode": 1, "rsi": SOURCE_I, "rsq": SOURCE_Q, "sel": SEL})
    lines = [
        f"araqsel agreement: path-fit frames and the image tone, I pair through {SOURCE_I} and Q pair through {SOURCE_Q} per side",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{Path(kit) / KIT_CELLS}"',
        *(f'.include "{root / name}"' for name in INCLUDES),
        '.include "phase_gen_cosim.spice"',
        source,
        BODY.format(tran=TRAN, signals=SIGNALS, table=TABLE),
    ]
    return "\n".join(lines)


def simulate(root, kit, header, netlist, folder):
    run_deck(folder, "agreement", deck(root, kit, header, netlist, folder))
    return Path(folder) / TABLE


def image_bins(sel):
    """Output bins of the image tone: its own product, and the two products counted as its leak."""
    image_input = -INPUT_BIN if sel == 0 else INPUT_BIN
    shift = -spectrum.RECORD // 4 if sel == 0 else spectrum.RECORD // 4
    return image_input + shift, (-spectrum.TONE_BIN, spectrum.TONE_BIN)


def image_figures(image_record, sel):
    """Image rejection read from the image record alone, and the rss leak amplitude.

    The image tone's own product stands in for the wanted tone, since both pass the
    same paths with the same amplitude.
    """
    own, leaks = image_bins(sel)
    carried = spectrum.bin_power(image_record, own)
    if carried <= 0:
        raise spectrum.SpectrumError("no image tone in the record")
    leak = sum(spectrum.bin_power(image_record, index) for index in leaks)
    return 10 * np.log10(carried / max(leak, 1e-30)), float(np.sqrt(leak))


def figures(table_path, sel=SEL):
    pairs, parameters, _ = mismatch_post.fitted(table_path)

    transistor_record, _ = pairing.record(pairs, TONE_WINDOW, spectrum.RECORD)
    _, model_record = model.records(parameters, sel)
    transistor_irr, transistor_leak = image_figures(transistor_record, sel)
    model_irr, model_leak = image_figures(model_record, sel)
    values = {
        "irr_difference_db": model_irr - transistor_irr,
        "irr_model_db": model_irr,
        "irr_transistor_db": transistor_irr,
        "leak_model_uv": 1e6 * model_leak,
        "leak_transistor_uv": 1e6 * transistor_leak,
    }
    return values, parameters


def main():
    try:
        folder, header, netlist, kit = environment(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"])
        values, parameters = figures(simulate(os.getcwd(), kit, header, netlist, folder))
    except (BenchError, pairing.PairingError, path_fit.FitError, model.ModelError, spectrum.SpectrumError,
            ValueError, OSError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1
    mismatch_post.report(folder, values, parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
