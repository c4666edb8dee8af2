"""Receiver model at one corner: block runs, the model's parameters, bandwidth, noise and sensitivity.

Each block run prints a heading and then the parameters fitted from it. At every corner the
model writes levels.csv, the DC levels of OUTP and OUTN at the four test codes; `make levels`
copies the typical corner's into tests/cases/model_levels_tt.csv for the sequencer's bench,
and at tt this script prints how far that committed copy has drifted from its own.
"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

# This script's own folder comes first on the path and would shadow the model package.
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

from model import receiver, spice  # noqa: E402
from model.receiver import ModelError, Parameters  # noqa: E402
from model.spice import SpiceError  # noqa: E402

sys.path.append(str(ROOT / "benches"))
import prbs  # noqa: E402

# specification's conditions
BIT_RATE = 622.08e6
PRBS_ORDER = 15
BER = 1e-9
OVERLOAD = 1e-3
NOISE_BAND = (1e6, 500e6)
AMPLITUDES = (10e-6, 30e-6, 100e-6, 150e-6, 300e-6, 1e-3)
THD_AMPLITUDE = 150e-6
DAC_LSB = 10e-6                      # the test DAC's step, taken as exact here
TEST_CODES = (0, 5, 10, 15)          # the sequencer's codes, about the null at code 7.5
SHOT_MEAN = 5e-6                     # the benches' mean photocurrent, for the shot-noise figure
ELECTRON = 1.602176634e-19

# run settings
REFERENCE_HZ = 10e6
FIT_BAND = (100e6, 2e9)              # a sixth of the bit rate to about three times it
LEVELS_FILE = "levels.csv"
LEVELS_COMMITTED = ROOT / "tests" / "cases" / "model_levels_tt.csv"
SAMPLES_PER_BIT = 16
SWEEP_SPAN = 0.6e-3                  # past half of the 1 mA amplitude
SWEEP_STEP = 10e-6
FINE_SPAN = 0.1e-3                   # past the test codes and the 150 uA THD amplitude
FINE_STEP = 2e-6


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def heading(text):
    print(f"# {text}", flush=True)


def open_loop(folder, includes):
    title, body = spice.template("tia_open.sp")
    log = spice.run(spice.deck(title, body, includes), "tia_open", folder)
    operating = spice.printed(log, ["in_op_v", "sink_op_ua"])

    frequency, gain = spice.read_complex(folder / "open_gain.dat")
    amplifier = gain["v(out)"] / gain["v(in)"]
    postamp = (gain["v(outp)"] - gain["v(outn)"]) / gain["v(out)"]
    a0, fa, fa_error = _pole(frequency, amplifier)
    pa0, fpa, fpa_error = _pole(frequency, postamp)

    # R_f from the current that FB's source returns, C_in from what is left at IN
    frequency, admittance = spice.read_complex(folder / "open_input.dat")
    current_rf = admittance["i(vdrive)"]
    rf_all = (admittance["v(in)"] - admittance["v(fb)"]) / current_rf
    rf = float(np.interp(REFERENCE_HZ, frequency, rf_all.real))
    y_in = 1.0 / admittance["v(in)"]
    band = (frequency >= 50e6) & (frequency <= 300e6)
    c_in_all = (y_in[band] - 1.0 / rf_all[band]).imag / (2 * math.pi * frequency[band])
    c_in = float(np.median(c_in_all))
    if np.ptp(c_in_all) > 0.1 * c_in:
        raise ModelError(f"input capacitance varies {100 * np.ptp(c_in_all) / c_in:.0f}% over 50 to 300 MHz")

    frequency, output = spice.read_complex(folder / "open_output.dat")
    ro, fo, fo_error = _pole(frequency, output["v(out)"])
    return operating, dict(a0=a0, fa=fa, fa_error=fa_error, pa0=pa0, fpa=fpa, fpa_error=fpa_error,
                           rf=rf, c_in=c_in, c_in_spread=float(np.ptp(c_in_all)) / c_in,
                           ro=ro, fo=fo, fo_error=fo_error)


def _pole(frequency, response):
    """Single pole fitted over FIT_BAND, where the chain's closed-loop poles and its eye are set.

    The amplifier's gain sags about 2 dB between 10 and 100 MHz, below the band, and a block
    whose own edge lies far above the chain's (the post-amplifier with a light load) meets
    its next parasitic pole there; neither bears on the chain's response.
    """
    return receiver.single_pole_fit(frequency, response, *FIT_BAND)


def closed_chain(folder, includes):
    title, body = spice.inline_bench(ROOT / "benches" / "ac.sp", skip=[ROOT / "design" / "soatia_afe.spice"])
    extra = (spice.DECKS / "chain_extra.sp").read_text()
    head, _, tail = body.rpartition(".endc")
    if not head:
        raise SpiceError("the ac bench deck has no .endc")
    log = spice.run(spice.deck(title, head + extra + ".endc" + tail, includes), "chain", folder)
    values = spice.printed(log, ["bw_mhz", "zt_dbohm", "f_low", "in_rms_sim_na"])
    frequency, noise = spice.read_real(folder / "chain_noise.dat", "frequency")
    zt_frequency, zt = spice.read_complex(folder / "chain_zt.dat")
    output_frequency, output_noise = spice.read_real(folder / "chain_onoise.dat", "frequency")
    return dict(values=values, noise_frequency=frequency, noise=noise["inoise_spectrum"],
                zt_frequency=zt_frequency, zt=zt["v(outp)"] - zt["v(outn)"],
                output_frequency=output_frequency, output_noise=output_noise["onoise_spectrum"])


def held_sweep(folder, includes, operating):
    """DC transfer with the sink held: 2 uA steps within FINE_SPAN of the centre, 10 uA beyond.

    Every point of this sweep takes ngspice's gmin stepping, about 0.8 s, so the coarse
    steps carry the 300 uA and 1 mA amplitudes, whose curves are smooth at that scale.
    """
    title, body = spice.template("dc_hold.sp")
    centre = 5e-6
    values = dict(sink_current=operating["sink_op_ua"] * 1e-6, sink_voltage=operating["in_op_v"],
                  low=centre - SWEEP_SPAN, fine_low=centre - FINE_SPAN, fine_high=centre + FINE_SPAN,
                  high=centre + SWEEP_SPAN, step=SWEEP_STEP, fine_step=FINE_STEP)
    spice.run(spice.deck(title, body, includes, values), "dc_hold", folder)
    parts = [spice.read_real(folder / name, "i-sweep")
             for name in ("dc_hold_low.dat", "dc_hold.dat", "dc_hold_high.dat")]
    current = np.concatenate([part[0] for part in parts])
    outp = np.concatenate([part[1]["v(outp)"] for part in parts])
    outn = np.concatenate([part[1]["v(outn)"] for part in parts])
    # the segments share their ends
    _, first = np.unique(np.round(current, 12), return_index=True)
    return current[first], outp[first], outn[first]


def write_levels(path, rows):
    """The four test codes' OUTP and OUTN, and the null's, as the sequencer's bench reads them."""
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by benches/model.py through `make levels`: OUTP and OUTN of the receiver\n")
        handle.write("# model's DC transfer (offset-loop sink held) at the typical corner, at the null and at\n")
        handle.write(f"# the test codes, each (code - 7.5) x {DAC_LSB * 1e6:.0f} uA into IN from the null. Do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["code", "current_ua", "outp_v", "outn_v"])
        for code, (offset, outp, outn) in rows:
            writer.writerow([code, f"{offset * 1e6:.1f}", f"{outp:.5f}", f"{outn:.5f}"])


def read_levels(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != {"code", "current_ua", "outp_v", "outn_v"}:
        raise ModelError(f"{path}: not a levels table")
    return {row["code"]: (float(row["outp_v"]), float(row["outn_v"])) for row in rows}


def main():
    env = spice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    receiver_netlist = ROOT / "design" / "soatia_afe.spice"
    cells = spice.kit_cells(receiver_netlist, env["SIGNOFF_NETLIST"], folder)
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells, receiver_netlist]

    # block runs
    operating, open_values = open_loop(folder, includes)
    chain_run = closed_chain(folder, includes)
    chain_values = chain_run["values"]
    current, outp, outn = held_sweep(folder, includes, operating)
    diff, common = outp - outn, (outp + outn) / 2

    p = Parameters(gain=open_values["a0"], gain_pole_hz=open_values["fa"],
                   output_resistance=open_values["ro"], feedback_resistance=open_values["rf"],
                   input_capacitance=open_values["c_in"], postamp_gain=open_values["pa0"],
                   postamp_pole_hz=open_values["fpa"], low_cutoff_hz=chain_values["f_low"])
    heading("block run tia_open, FB driven (feedback open): IN to OUT, each pole below fitted "
            "over 100 MHz to 2 GHz")
    figure("tia_gain", p.gain)
    figure("tia_pole_mhz", p.gain_pole_hz / 1e6)
    figure("tia_pole_fit_error_pct", 100 * open_values["fa_error"])
    heading("block run tia_open, current into OUT (feedback open): output resistance and its pole")
    figure("tia_rout_ohm", p.output_resistance)
    figure("tia_rout_pole_mhz", open_values["fo"] / 1e6)
    figure("tia_rout_fit_error_pct", 100 * open_values["fo_error"])
    heading("block run tia_open, current into IN with FB held: R_f at 10 MHz, C_in over 50 to 300 MHz")
    figure("rf_ohm", p.feedback_resistance)
    figure("cin_ff", p.input_capacitance * 1e15)
    figure("cin_spread_pct", 100 * open_values["c_in_spread"])
    heading("block run tia_open, OUT to OUTP - OUTN: the post-amplifier and its input network as one pole")
    figure("postamp_gain", p.postamp_gain)
    figure("postamp_pole_mhz", p.postamp_pole_hz / 1e6)
    figure("postamp_fit_error_pct", 100 * open_values["fpa_error"])
    heading("block run chain (the ac bench, 5 uA mean): the offset loop's low cutoff")
    figure("low_cutoff_khz", p.low_cutoff_hz / 1e3)

    # small signal
    heading("model: small signal")
    z0, w0, q = receiver.tia_terms(p)
    figure("tia_zt_ohm", z0)
    figure("tia_f0_mhz", w0 / (2 * math.pi) / 1e6)
    figure("tia_q", q)
    figure("tia_bw_mhz", receiver.two_pole_bandwidth(w0, q) / (2 * math.pi) / 1e6)
    midband = abs(receiver.chain(p, np.array([REFERENCE_HZ]))[0])
    zt_model_dbohm = 20 * math.log10(midband)
    figure("zt_model_dbohm", zt_model_dbohm)
    figure("zt_sim_dbohm", chain_values["zt_dbohm"])
    bw_model = receiver.chain_bandwidth(p, REFERENCE_HZ) / 1e6
    bw_sim = chain_values["bw_mhz"]
    figure("bw_model_mhz", bw_model)
    figure("bw_sim_mhz", bw_sim)
    figure("bw_error_pct", 100 * abs(bw_model - bw_sim) / bw_sim)

    # noise
    heading("block run chain, .noise 1 to 500 MHz: input-referred density fitted as S1/f + S0 + S2 f^2")
    flicker, white, square, error = receiver.noise_fit(chain_run["noise_frequency"], chain_run["noise"])
    if error > 0.5:
        raise ModelError(f"noise fit strays {100 * error:.0f}% from the .noise density")
    noise_window = receiver.integrated_noise(flicker, white, square, *NOISE_BAND)
    figure("noise_flicker_pa_rthz_1mhz", math.sqrt(flicker / 1e6) * 1e12)
    figure("noise_white_pa_rthz", math.sqrt(white) * 1e12)
    figure("noise_f2_pa_rthz_500mhz", math.sqrt(square) * 500e6 * 1e12)
    figure("noise_fit_error_pct", 100 * error)
    figure("in_rms_na", noise_window * 1e9)
    figure("in_rms_sim_na", chain_values["in_rms_sim_na"])

    # The limiting amplifier sees the whole output noise; the photodiode is a noiseless
    # source in every bench, so its shot noise is left out, and only printed as what it
    # would add at the benches' mean photocurrent.
    heading("block run chain, .noise 10 kHz to 1 THz and its power-law tail: output noise over the "
            "full band, referred by the mid-band transimpedance; photodiode shot noise left out")
    zt_sim = 10 ** (chain_values["zt_dbohm"] / 20)
    noise_full, output_rms, tail_share, tail_slope = receiver.full_band_noise(
        chain_run["output_frequency"], chain_run["output_noise"], zt_sim)
    bandwidth = receiver.noise_bandwidth(chain_run["zt_frequency"], chain_run["zt"], zt_sim)
    figure("out_rms_full_mv", output_rms * 1e3)
    figure("out_noise_tail_slope", tail_slope)
    figure("out_noise_tail_pct", 100 * tail_share)
    figure("in_rms_full_na", noise_full * 1e9)
    figure("noise_bandwidth_mhz", bandwidth / 1e6)
    figure("pd_shot_full_na", math.sqrt(2 * ELECTRON * SHOT_MEAN * bandwidth) * 1e9)

    # large signal, sink held
    heading("block run dc_hold, sink held at its 5 uA operating point: DC transfer")
    centre, slope, rows = receiver.large_signal(current, diff, common, AMPLITUDES)
    figure("dc_centre_ua", centre * 1e6)
    figure("dc_zt_ohm", abs(slope))
    heading("model: large signal from the DC transfer (static; the eye and thd benches add the dynamics)")
    for amplitude, ratio, shift in rows:
        label = f"{amplitude * 1e6:.0f}uapp"
        figure(f"compression_{label}", ratio)
        figure(f"cm_shift_{label}_mv", shift * 1e3)
    figure("thd_static_150uapp_dbc", receiver.static_distortion(current, diff, centre, THD_AMPLITUDE))

    # the four test codes
    offsets = [0.0] + [(code - 7.5) * DAC_LSB for code in TEST_CODES]
    table = receiver.levels(current, outp, outn, centre, offsets)
    write_levels(folder / LEVELS_FILE, list(zip(["null"] + [str(c) for c in TEST_CODES], table)))
    for code, (_, level_p, level_n) in zip(TEST_CODES, table[1:]):
        figure(f"level_code{code}_diff_mv", (level_p - level_n) * 1e3)
    # With no committed table, or one of other codes, the drift goes unprinted and its row fails.
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        fresh = read_levels(folder / LEVELS_FILE)
        committed = read_levels(LEVELS_COMMITTED) if LEVELS_COMMITTED.is_file() else {}
        if set(committed) == set(fresh):
            drift = max(abs(a - b) for code in fresh for a, b in zip(fresh[code], committed[code]))
            figure("levels_table_drift_mv", drift * 1e3)
        else:
            print(f"model: {LEVELS_COMMITTED.relative_to(ROOT)} is missing or holds other codes: "
                  "make levels writes it", file=sys.stderr)

    # sensitivity
    heading("model: sensitivity at 1e-9 BER from the PRBS eye of the linear chain")
    bits = np.array(prbs.sequence(PRBS_ORDER))
    samples = receiver.periodic_response(bits, BIT_RATE, SAMPLES_PER_BIT, lambda f: receiver.chain(p, f))
    fraction, _, _ = receiver.eye_opening(samples, bits)
    q_ber = receiver.q_for_ber(BER)
    figure("eye_linear_pct", 100 * fraction)
    sensitivity_window = receiver.sensitivity(noise_window, fraction, q_ber)
    sensitivity = receiver.sensitivity(noise_full, fraction, q_ber)
    figure("sensitivity_window_uapp", sensitivity_window * 1e6)
    figure("dynamic_range_window_db", 20 * math.log10(OVERLOAD / sensitivity_window))
    figure("sensitivity_uapp", sensitivity * 1e6)
    figure("dynamic_range_db", 20 * math.log10(OVERLOAD / sensitivity))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
