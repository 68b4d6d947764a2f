import math

from meas import __main__ as posts

from . import blocks
from .loop import Loop, OSR, ktc_v2, ota_folded_v2

CS1 = 1.1e-12                  # int1 sampling capacitor, a side
CS2 = 0.275e-12                # int2 sampling capacitor, a side
T_WINDOW = 90e-9               # integration phase open to the end of the transfer, as int1_settle reads it


# ---- BLOCK SIMULATIONS AT THE CORNER

def ota1():
    folder, echoed = blocks.simulate("ota1_ac", "benches/ota1_ac.sp")
    return {**echoed, **blocks.post(posts.ota1_loop, folder)}


def ota1_sample():
    """Offset, DC gain, loop gain and noise of the run's mismatch draw in one run with no transient
    (the model's Monte Carlo)."""
    folder, echoed = blocks.simulate("ota1_mc", "benches/ota1_mc.sp")
    return {**echoed, **blocks.post(posts.ota_loop, folder)}


def ota2():
    folder, echoed = blocks.simulate("ota2_ac", "benches/ota2_ac.sp")
    return {**echoed, **blocks.post(posts.ota_ac, folder)}


def int1():
    folder, _ = blocks.simulate("int1_settle", "benches/int1_settle.sp")
    return blocks.post(posts.int1_settle, folder)


def comp(search=None):
    """Trip points, offset and hysteresis; `search` sets comp_trip's span and trials."""
    return blocks.simulate("comp_trip", "benches/comp_trip.sp", search)[1]


def tdiv():
    return blocks.simulate("tdiv_op", "benches/tdiv_op.sp")[1]


def need(figures, *names):
    missing = [n for n in names if n not in figures or not math.isfinite(figures[n])]
    if missing:
        raise blocks.SimulationError("block simulation gave no " + ", ".join(missing))
    return [figures[n] for n in names]


# ---- MODEL PARAMETERS

def noise_terms(temp_c, ota1_figures=None):
    """Per-sample noise variances (V^2, differential, input-referred) and their in-band shares.
    The OTA terms come from .noise and are estimates."""
    terms = {"ktc1": ktc_v2(CS1, temp_c)}
    if ota1_figures is not None:
        white_nv, flicker_uv, beta_fu_mhz = need(ota1_figures, "noise_white_nv_est", "noise_1f_uv_est",
                                                 "beta_fu_mhz")
        terms["ota1_white"] = ota_folded_v2((white_nv * 1e-9) ** 2, beta_fu_mhz * 1e6)
        # 1/f in band, injected as white noise with the same in-band power
        terms["ota1_flicker"] = (flicker_uv * 1e-6) ** 2 * OSR
    return terms


def ota2_noise_v2(ota2_figures):
    """OTA2's noise a sample at int2's input, folded as OTA1's (estimate)."""
    white_nv, flicker_uv, beta_fu_mhz = need(ota2_figures, "noise_white_nv_est", "noise_1f_uv_est", "beta_fu_mhz")
    return ota_folded_v2((white_nv * 1e-9) ** 2, beta_fu_mhz * 1e6) + (flicker_uv * 1e-6) ** 2 * OSR


def loop_from(temp_c, ota1_figures=None, ota2_figures=None, int1_figures=None, comp_figures=None,
              ota1_dc_figures=None):
    """The loop at a corner from what its blocks gave there; a block not simulated stays ideal."""
    terms = noise_terms(temp_c, ota1_figures)
    noise2 = ktc_v2(CS2, temp_c) + (ota2_noise_v2(ota2_figures) if ota2_figures is not None else 0.0)
    loop = Loop(noise1_v2=sum(terms.values()), noise2_v2=noise2)
    if ota1_figures is not None:
        loop.gain1 = 10 ** (need(ota1_figures, "gain_db")[0] / 20)
    if ota1_dc_figures is not None:
        gain_db, offset_mv = need(ota1_dc_figures, "gain_db", "offset_mv")
        loop.gain1 = 10 ** (gain_db / 20)
        loop.offset1 = offset_mv * 1e-3
    if ota2_figures is not None:
        loop.gain2 = 10 ** (need(ota2_figures, "gain_db")[0] / 20)
    if int1_figures is not None:
        tau_ns, slew_v_us, dac_ns = need(int1_figures, "tau_small_ns", "slew_large_v_us", "dac_large_ns")
        loop.tau1 = tau_ns * 1e-9
        loop.slew1 = slew_v_us * 1e6
        loop.t_settle = T_WINDOW - dac_ns * 1e-9
    if comp_figures is not None:
        offset_mv, hyst_mv = need(comp_figures, "offset_mv", "hyst_mv")
        loop.comp_offset = offset_mv * 1e-3
        loop.comp_hyst = hyst_mv * 1e-3
    return loop, terms


def print_loop(loop, terms):
    say = lambda name, value: print(f"{name} = {value:.6g}")
    say("param_gain1_db", 20 * math.log10(loop.gain1) if math.isfinite(loop.gain1) else math.inf)
    say("param_gain2_db", 20 * math.log10(loop.gain2) if math.isfinite(loop.gain2) else math.inf)
    say("param_tau1_ns", loop.tau1 * 1e9)
    say("param_slew1_v_us", loop.slew1 * 1e-6)
    say("param_t_settle_ns", loop.t_settle * 1e9)
    say("param_offset1_mv", loop.offset1 * 1e3)
    say("param_comp_offset_mv", loop.comp_offset * 1e3)
    say("param_comp_hyst_mv", loop.comp_hyst * 1e3)
    say("param_noise1_uv_est", math.sqrt(loop.noise1_v2) * 1e6)
    say("param_noise2_uv_est", math.sqrt(loop.noise2_v2) * 1e6)
    for name, v2 in terms.items():
        # the share of each term that falls in band, input-referred
        say(f"noise_{name}_inband_uv_est" if name.startswith("ota") else f"noise_{name}_inband_uv",
            math.sqrt(v2 / OSR) * 1e6)
