import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gimlet_vref import fit, matching  # noqa: E402

PLOT_VDS = 0.5
KIT_TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}


def params(result):
    return [result[name] for name in fit.NAMES]


def plot(kit, entry, path):
    device, result, data = entry["device"], entry["fit"], entry["data"]
    vsb = min(device["vsb"])
    temps = np.unique(data["temp_k"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), dpi=80)

    # ln ID against VGS at every temperature
    vds = data["vds"][np.argmin(np.abs(data["vds"] - PLOT_VDS))]
    colours = plt.cm.coolwarm(np.linspace(0, 1, len(temps)))
    for temp_k, colour in zip(temps, colours):
        pick = (data["temp_k"] == temp_k) & (data["vsb"] == vsb) & (data["vds"] == vds) & (data["id"] > 0)
        order = np.argsort(data["vgs"][pick])
        vgs = data["vgs"][pick][order]
        left.semilogy(vgs, data["id"][pick][order], ".", color=colour, markersize=3,
                      label=f"{temp_k - 273.15:.0f} C")
        model = np.exp(fit.log_current(params(result), np.full(len(vgs), temp_k), vgs,
                                       np.full(len(vgs), vds), np.full(len(vgs), vsb)))
        left.semilogy(vgs, model, "-", color=colour, linewidth=1)
        specific = entry["specific"][float(temp_k)]
        left.axhspan(specific * fit.WINDOW[0], specific * fit.WINDOW[1], color=colour, alpha=0.04)
    left.set_ylim(1e-12, 1e-4)
    left.set_xlabel("VGS (V)")
    left.set_ylabel("ID (A)")
    left.set_title(f"VDS = {vds:.2f} V, VSB = {vsb:g} V (dots ngspice, lines fit)")
    left.legend(fontsize=7)
    left.grid(True, which="both", alpha=0.3)

    # ID against VDS at 27 C, three gate voltages inside the window
    at_t0 = np.argmin(np.abs(temps - fit.T0))
    temp_k = temps[at_t0]
    low, high = result["vgs_window"]
    for vgs_value in np.linspace(low, high, 5)[1:4]:
        pick = (data["temp_k"] == temp_k) & (data["vsb"] == vsb)
        candidates = np.unique(data["vgs"][pick])
        vgs_value = candidates[np.argmin(np.abs(candidates - vgs_value))]
        pick &= data["vgs"] == vgs_value
        order = np.argsort(data["vds"][pick])
        vds_values = data["vds"][pick][order]
        right.semilogy(vds_values, data["id"][pick][order], ".", markersize=3,
                   label=f"VGS = {vgs_value:.3f} V")
        model = np.exp(fit.log_current(params(result), np.full(len(vds_values), temp_k),
                                       np.full(len(vds_values), vgs_value), vds_values,
                                       np.full(len(vds_values), vsb)))
        right.semilogy(vds_values, model, "-", color=right.lines[-1].get_color(), linewidth=1)
    right.axvline(device["vds_fit_min"], color="grey", linestyle=":", linewidth=1)
    right.set_xlabel("VDS (V)")
    right.set_ylabel("ID (A)")
    right.set_title(f"27 C, VSB = {vsb:g} V")
    right.legend(fontsize=7)
    right.grid(True, which="both", alpha=0.3)

    figure.suptitle(f"{device['name']} W/L = {device['w']:g}/{entry['length']:g} um")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ppm(value):
    # adding zero turns a rounded -0.0 into 0.0
    return f"{round(value * 1e6, 1) + 0.0:.1f}"


def resistor_section(kit, resistors):
    temps = fit.RESISTOR_TEMPERATURES_C
    lines = [
        "## Resistors",
        "",
        "The core resistors are fitted as a resistance per um of drawn length plus an end resistance, "
        "each with its own quadratic temperature coefficients:",
        "",
        "    R = r_per_um (1 + tc1 dT + tc2 dT^2) L + r_end (1 + end_tc1 dT + end_tc2 dT^2),  dT = T - T0",
        "",
        f"Each resistor is swept in ngspice at the tt corner at every length L in the table, from {temps[0]:g} "
        f"to {temps[-1]:g} C in steps of {temps[1] - temps[0]:g} C, with {fit.RESISTOR_V:g} V across it and "
        "its body at 0 V. At every temperature we fit a straight line in L, weighted by 1/R so that the "
        "short lengths count as much as the long ones, and then fit quadratics in dT to its slope and "
        "intercept. `make fit` stops when the worst relative error of R over all points is over the bound.",
        "",
        "| Resistor | W (um) | L (um) | r_per_um (ohm) | r_end (ohm) | tc1 (ppm/K) | tc2 (ppm/K^2) "
        "| end_tc1 (ppm/K) | end_tc2 (ppm/K^2) | worst | bound |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    bound = fit.resistor_plan(kit)["bound"]
    for entry in resistors:
        resistor, result = entry["resistor"], entry["fit"]
        lengths = result["lengths_um"]
        lines.append(
            f"| {resistor['name']} | {resistor['w']:g} | {lengths[0]:g} to {lengths[-1]:g} "
            f"| {result['r_per_um_ohm']:.2f} | {result['end_ohm']:.2f} "
            f"| {' | '.join(ppm(result[name]) for name in ('tc1', 'tc2', 'end_tc1', 'end_tc2'))} "
            f"| {result['worst_relative_error']:.1e} | {bound:g} |")
    if "note" in fit.resistor_plan(kit):
        lines += ["", fit.resistor_plan(kit)["note"]]
    lines.append("")
    return lines


def signed_percent(measured, card):
    return f"{(measured / card - 1.0) * 100.0:+.1f} %"


def listed(values, digits):
    return ", ".join(f"{value:.{digits}f}" for value in values)


def matching_section(entries):
    low, high = matching.CURRENTS_A
    lines = [
        "## Matching",
        "",
        "The offset of the core comes from the mismatch of its devices, so we measure the kit's Pelgrom "
        "coefficients with a Monte Carlo run in ngspice. The run uses the tt_mm section of the models, which is "
        "tt with the mismatch switch MC_MM_SWITCH on. Every geometry below is placed "
        f"{entries[0]['samples']} times in one deck with seed {entries[0]['seed']}, and each copy draws its own "
        "errors. A second deck with one copy of each geometry and the switch off gives the nominal values.",
        "",
        f"Each MOS copy is fed with its own current, {low * 1e6:g} uA and then {high * 1e6:g} uA, and a "
        f"high-gain source on its gate holds its drain at {matching.DRAIN_V:g} V. In a diode connection VDS would "
        "follow VGS, and DIBL would take part of the threshold shift away. At each current the gate voltage of a "
        "copy less the nominal one is",
        "",
        "    dVGS = dVth - S dbeta/beta,  S = dVGS/dln(ID) of the nominal device",
        "",
        "so the two currents give dVth and dbeta/beta of every copy. A resistor copy has "
        f"{matching.RESISTOR_V:g} V across it, and its error is R / R_nominal - 1.",
        "",
        "The coefficients use Pelgrom's pair convention, in which the sigma of the difference of two equal "
        "devices is A / sqrt(W L). A is therefore sqrt(2) sqrt(W L) times the sample sigma of one copy. Each "
        "geometry gives its own A, and the coefficient in the fits file is their root mean square. The "
        "model-card figure is sqrt(2) times the card's single-device constant, and `make fit` stops when a "
        f"coefficient is more than {matching.CARD_BOUND * 100:g} % off it. The sampling error of a sigma from N samples "
        "is about 1/sqrt(2N), under 4 % here, while a lost sqrt(2) would put a coefficient 29 % off.",
        "",
        "| Device | W/L (um) | AVT by geometry (mV·um) | AVT (mV·um) | model card (mV·um) | off card "
        "| Abeta (%·um) | rho | Abeta apart from dVth (%·um) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        if entry["kind"] != "mos":
            continue
        sizes = ", ".join(f"{width:g}/{length:g}" for width, length in zip(entry["w_um"], entry["l_um"]))
        lines.append(
            f"| {entry['name']} | {sizes} | {listed(entry['avt_mv_um_by_area'], 2)} | {entry['avt_mv_um']:.2f} "
            f"| {entry['card_avt_mv_um']:.2f} | {signed_percent(entry['avt_mv_um'], entry['card_avt_mv_um'])} "
            f"| {entry['abeta_pct_um']:.3f} | {entry['vth_beta_correlation']:.3f} "
            f"| {entry['own_abeta_pct_um']:.3f} |")
    lines += [
        "",
        "The card gives nfet_01v8_lvt a threshold term alone, 5.456 mV·um for one device. The cascode "
        "nfet_03v3_nvt takes its threshold term from the native device, 1.37 times 6.0 mV·um at W = 10 um, "
        "so it matches worse than the input devices. Neither has a current-factor term. The current-factor "
        "error found here follows the threshold shift (rho, its correlation with dVth, is close to -1), because "
        "the mobility of the model depends on the threshold, so the solver can carry it with the threshold. "
        "Only the part apart from dVth, Abeta sqrt(1 - rho^2), is held against the card's zero, and `make fit` "
        f"stops when it is over {matching.OWN_ABETA_CEILING_PCT_UM:g} %·um.",
        "",
        "| Resistor | W (um) | L (um) | AR by length (%·um) | AR (%·um) | model card (%·um) | off card |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        if entry["kind"] != "resistor":
            continue
        lines.append(
            f"| {entry['name']} | {entry['w_um']:g} | {', '.join(f'{length:g}' for length in entry['lengths_um'])} "
            f"| {listed(entry['ar_pct_um_by_area'], 2)} | {entry['ar_pct_um']:.2f} | {entry['card_ar_pct_um']:.2f} "
            f"| {signed_percent(entry['ar_pct_um'], entry['card_ar_pct_um'])} |")
    lines += [
        "",
        "The card's figure of 4.64 %·um for one resistor covers the body alone. The heads carry their own term, "
        "which is under 0.1 % of the body's variance in segments of 20 um and longer. Both widths give the same AR, "
        "but a 1.41 um segment is about 2.1 times as long as a 0.69 um one of the same resistance. Its area is "
        "therefore about 4.4 times as large, and its sigma(dR/R) is about half.",
        "",
    ]
    return lines


def core_section(results):
    low, high = fit.CORE_WINDOW
    lines = [
        "## Core fit",
        "",
        "The core solver needs the PTAT voltage to a fraction of a per cent, and the core's input devices run "
        f"between about IS/100 and IS/5, where the single exponential above is a few per cent off. So each "
        "device is fitted a second time, at each temperature on its own, with the EKV interpolation that "
        "tends to Eq. 2 in weak inversion:",
        "",
        "    ID = IS (F(xf) - F(xr)),  F(x) = ln(1 + exp(x / 2))^2",
        "    xf = (VGS - Vth + sigma VDS - (nb - 1) VSB - nb2 VSB^2) / ((n + n_vsb VSB) UT),  xr = xf - VDS / UT",
        "",
        "IS at each temperature is IS0 (T / T0)^(2 + gamma) of the Eq. 2 fit above, not the gm/ID anchor of that "
        f"temperature, and the window is a forward current from {low:g} IS to {high:g} IS inside the VDS range of "
        "the table below. The reverse term F(xr) is Eq. 2's factor (1 - exp(-VDS/UT)) in weak inversion. "
        "nb2 bends the body term with VSB where the plan's body term is quadratic and is 0 where it is linear. "
        "Between the fitted temperatures the solver takes the polynomial through the five values. "
        f"`make fit` stops when a worst residual of this fit is over {fit.CORE_BOUND:g}.",
        "",
        "| Device | W/L (um) | T (C) | IS (A) | n | n_vsb (1/V) | nb | nb2 (1/V) | Vth (V) | sigma |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in results:
        device, core = entry["device"], entry["core"]
        for index, temp_c in enumerate(fit.TEMPERATURES_C):
            lines.append(f"| {device['name']} | {device['w']:g}/{entry['length']:g} | {temp_c:g} "
                         f"| {core['specific_current'][index]:.4g} "
                         f"| {core['n'][index]:.4f} | {core['n_vsb'][index]:.4f} | {core['nb'][index]:.4f} "
                         f"| {core['nb2'][index]:.4f} | {core['vth_v'][index]:.4f} | {core['sigma'][index]:.4f} |")
    lines += ["", "| Device | W/L (um) | body term | VDS range (V) | worst residual | points |",
              "|---|---|---|---|---|---|"]
    for entry in results:
        device = entry["device"]
        vds = device.get("core_vds", (device["vds_fit_min"], None))
        span = f"{vds[0]:g} to {vds[1]:g}" if vds[1] is not None else f"{vds[0]:g} to vds_max"
        lines.append(f"| {device['name']} | {device['w']:g}/{entry['length']:g} | {device.get('core_body', 'linear')} "
                     f"| {span} | {entry['core']['worst_residual']:.3f} | {entry['core']['points']} |")
    lines.append("")
    return lines


def page(kit, results, left_out, plots, resistors=(), matched=()):
    title = KIT_TITLES.get(kit, kit)
    lines = [
        f"<!-- Generated by `make fit` ({fit.COMMAND} {kit} --doc docs/study); do not edit. -->",
        f"# Device fits on {title}",
        "",
        "Each device is swept in ngspice at -20, 0, 27, 50 and 85 C, over VGS in steps of 5 mV, "
        f"VDS in steps of 20 mV up to vdd_hi less the source voltage that the device sees in the core "
        "(vds_max below), and at three source-body voltages. The model is the weak-inversion drain current "
        "of Eq. 2 of \"A Low-Power CMOS Bandgap Voltage Reference for Supply Voltages Down to 0.5 V\", "
        "with a drain-induced barrier lowering term sigma and the body term written with its own slope "
        "factor nb:",
        "",
        "    ID = IS exp((VGS - Vth + sigma VDS) / (n UT)) exp(-VSB (nb - 1) / (n UT)) (1 - exp(-VDS / UT))",
        "    IS = IS0 (T / T0)^(2 + gamma),  Vth = Vth0 + alpha (T - T0),  T0 = 300.15 K",
        "",
        "Eq. 2 itself is the case nb = n. It does not hold on these kits, where a step of VSB moves the "
        "current less than n alone implies. The column \"worst, nb = n\" "
        "gives the worst residual of that tied fit. With nb free, the PTAT voltage of the modified core "
        "becomes (n / nb) UT ln N instead of UT ln N.",
        "",
        "The fit is scipy's least squares on ln(ID) for every point whose forward current "
        "ID / (1 - exp(-VDS/UT)) lies between IS/1000 and IS/10 at its temperature. IS at each "
        "temperature comes from the saturated sweep: n is the least ID / (gm UT), and IS is the current "
        "at which gm n UT / ID falls to 1 - exp(-1), an inversion coefficient of one in the EKV charge model. "
        "In weak inversion alone IS0, Vth0 and alpha trade against each other, so these IS values enter the "
        "fit as anchors and Vth is the EKV threshold. Its alpha is therefore smaller than a "
        "constant-current threshold's, and gamma is the exponent of IS(T) as a whole. pMOS figures are magnitudes "
        "(VSG, VSD, VBS and Vth0 as a positive threshold). pMOS loads and the "
        "cascode are fitted from VDS = 0.2 V up, because they never sit lower in the block. Points within "
        "ten times the current at the bottom of their VGS sweep are left out as leakage.",
        "",
        f"A residual is ln(ID) of the fit less ln(ID) of ngspice. `make fit` stops when a worst residual is "
        f"over {fit.plan(kit)['bound']:g} (about 12 mV of VGS).",
        "",
        "| Device | W/L (um) | n | nb | Vth0 (V) | alpha (mV/K) | IS0 (A) | gamma | sigma | worst | rms | worst, nb = n | vds_max (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in results:
        device, result = entry["device"], entry["fit"]
        lines.append(
            f"| {device['name']} | {device['w']:g}/{entry['length']:g} | {result['n']:.3f} | {result['nb']:.3f} "
            f"| {result['vth0_v']:.3f} | {result['alpha_v_per_k'] * 1e3:.3f} | {math.exp(result['log_is0']):.3g} "
            f"| {result['gamma']:.2f} | {result['sigma']:.4f} | {result['worst_residual']:.3f} "
            f"| {result['rms_residual']:.3f} | {entry['tied']['worst_residual']:.3f} "
            f"| {fit.vds_max(kit, device):g} |")
    if left_out:
        lines += ["", "These lengths are swept and fitted the same way but left out of the fits file, "
                  "because their worst residual is over the bound:", "",
                  "| Device | W/L (um) | worst |", "|---|---|---|"]
        lines += [f"| {device['name']} | {device['w']:g}/{length:g} | {worst:.3f} |"
                  for device, length, worst in left_out]
    lines += ["", "## Plots", ""]
    for entry, path in zip([e for e in results if e["length"] == e["device"]["plot_length"]], plots):
        lines += [f"![{entry['device']['name']}]({path.name})", ""]
    lines += [
        "Left, ln(ID) against VGS at the five temperatures, with the window shaded. "
        "Right, ID against VDS at 27 C for three gate voltages inside the window. "
        "The dotted line marks the least VDS that the fit uses.",
        "",
    ]
    lines += core_section(results)
    if resistors:
        lines += resistor_section(kit, resistors)
    if matched:
        lines += matching_section(matched)
    return "\n".join(lines)


def write(kit, results, left_out, folder, resistors=(), matched=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plots = []
    for entry in results:
        if entry["length"] == entry["device"]["plot_length"]:
            path = folder / f"fit_{kit}_{entry['device']['name']}.png"
            plot(kit, entry, path)
            plots.append(path)
    doc = folder / f"fit_{kit}.md"
    doc.write_text(page(kit, results, left_out, plots, resistors, matched))
    return [doc, *plots]
