import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import settle  # noqa: E402

BLOCKS = os.path.join(ROOT, "model", "blocks")
TON = 1.0e-6
STOP = 61.0e-6   # both wake runs, model and circuit
SOURCE_OHM = 10.0e3  # bench source resistance of each input
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def need(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value


FOLDER = os.environ.get("SIGNOFF_DIR", "")


# SIMULATION
def ngspice(block, params=None):
    text = open(os.path.join(BLOCKS, block + ".sp")).read().replace("$ROOT", ROOT)
    title, body = text.split("\n", 1)
    lines = [title, f".include {need('SIGNOFF_HEADER')}", f".include {need('SIGNOFF_NETLIST')}"]
    lines += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    deck = os.path.join(FOLDER, block + ".sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    log = os.path.join(FOLDER, block + ".log")
    with open(log, "w") as handle:
        # the benches' includes name $ROOT, which ngspice takes from the environment
        done = subprocess.run(["ngspice", "-b", deck], cwd=FOLDER, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, ROOT=ROOT))
    output = open(log).read()
    if done.returncode != 0 or FAILURE.search(output):
        raise SystemExit(f"ngspice failed on block {block}, see {log}")
    return output


def table(name, columns):
    data = np.loadtxt(os.path.join(FOLDER, name), ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{name}: expected {columns} finite columns after the scale")
    return data[:, 0], data[:, 1:]


def printed(output, name):
    match = re.search(rf"^{name} = (\S+)", output, re.M)
    if not match:
        raise SystemExit(f"{name} was not printed")
    return float(match[1])


# MEASUREMENTS ON WAVEFORMS
def crossing(time, value, level, after=0.0, falling=False):
    """First time after `after` at which value passes level in the given direction."""
    sign = -1.0 if falling else 1.0
    above = sign * (value - level) >= 0
    index = np.nonzero(above[1:] & ~above[:-1] & (time[1:] > after))[0] + 1
    if index.size == 0:
        raise SystemExit(f"the waveform never passes {level:.4g}")
    k = index[0]
    fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def first_order(time, value, start, final, after):
    """Delay and time constant of a delayed first-order rise from start to final, from its 10 % and 90 % times."""
    falling = final < start
    t10 = crossing(time, value, start + 0.1 * (final - start), after, falling)
    t90 = crossing(time, value, start + 0.9 * (final - start), after, falling)
    tau = (t90 - t10) / np.log(9.0)
    return t10 - tau * np.log(1.0 / 0.9) - after, tau


def slope_factor(s_small, s_large, x_small, x_large):
    """n U_T of the pair from two slew rates, s_small / s_large = tanh(x_small / 2nU_T) / tanh(x_large / 2nU_T)."""
    ratio = s_small / s_large

    def predicted(n_ut):
        return np.tanh(x_small / (2 * n_ut)) / np.tanh(x_large / (2 * n_ut))

    low, high = 1.0e-3, 1.0
    if not predicted(high) < ratio < predicted(low):
        raise SystemExit(f"slew ratio {ratio:.3f} fits no tanh between 1 mV and 1 V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if predicted(middle) > ratio:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def low_side_limit(v_source, v_in, v_ref, resistance, share=0.1):
    """Input voltage, swept downwards from vcm, below which the source must take more than share of I_R,
    because MKB's drain has met gn plus its saturation voltage and MNB sinks no more."""
    if v_in.size < 10 or np.any(np.diff(v_source) >= 0):
        raise SystemExit("the low-side sweep must fall monotonically")
    supplied = (v_in - v_source) / SOURCE_OHM
    battery = (v_ref - v_in) / resistance
    lost = np.nonzero((battery > 0) & (supplied > share * battery))[0]
    if lost.size == 0:
        raise SystemExit("MNB sank the battery current over the whole sweep, so the limit lies outside it")
    return float(v_in[lost[0]])


def settled(time, value, span=1.0e-6):
    return float(np.mean(value[time >= time[-1] - span]))


# BLOCK SIMULATIONS AND THE PARAMETERS THEY GIVE
def derive(vdd):
    resistance = printed(ngspice("resistor"), "resistor_ohm")

    ngspice("bias")
    time, bias = table("bias.txt", 6)
    nb, vref, gpq, gnq, vcm, supply = bias.T
    vref_final, vcm_final, nb_final = settled(time, vref), settled(time, vcm), settled(time, nb)
    v_b = vref_final - vcm_final
    i_on = -settled(time, supply)
    i_off = -float(np.mean(supply[(time > 0.5 * TON) & (time < 0.95 * TON)]))
    i_q = v_b / resistance

    ngspice("units", {"vref_final": vref_final, "vcm_final": vcm_final, "nb_final": nb_final})
    time_u, units = table("units.txt", 9)
    gp, gn, a, v_in = units[:, 0:2].T, units[:, 2:4].T, units[:, 4:6].T, units[:, 6:8].T
    current = np.array([(vref_final - settled(time_u, v_in[k])) / resistance for k in (0, 1)])
    if np.any(current <= 0) or current[0] == current[1]:
        raise SystemExit("the units' battery currents are not two different positive values")
    spread = np.log(current[1] / current[0])
    np_ut = (settled(time_u, gp[0]) - settled(time_u, gp[1])) / spread
    nn_ut = (settled(time_u, gn[1]) - settled(time_u, gn[0])) / spread

    # slew of gp while the battery is still off, so node a sits at the input
    slew, drive = [], []
    for k in (0, 1):
        start = crossing(time_u, gp[k], vdd - 0.08, TON, falling=True)
        stop = crossing(time_u, gp[k], vdd - 0.20, TON, falling=True)
        window = (time_u >= start) & (time_u <= stop)
        slew.append(0.12 / (stop - start))
        drive.append(float(np.mean(vref_final - a[k][window])))
    small, large = np.argsort(drive)
    n_ut = slope_factor(slew[small], slew[large], drive[small], drive[large])
    slew_gp = slew[large] / np.tanh(drive[large] / (2 * n_ut))

    v_sgq = vdd - settled(time, gpq)
    v_gnq = settled(time, gnq)

    # gn charged by MPC's copy against its diode, taken where gn is halfway up
    c_gn = []
    for k in (0, 1):
        half = crossing(time_u, gn[k], 0.5 * settled(time_u, gn[k]), TON)
        near = (time_u >= half - 50e-9) & (time_u <= half + 50e-9)
        rate = np.polyfit(time_u[near], gn[k][near], 1)[0]
        gate = np.interp(half, time_u, gp[k])
        i_p = i_q * np.exp((vdd - gate - v_sgq) / np_ut)
        i_n = i_q * np.exp((np.interp(half, time_u, gn[k]) - v_gnq) / nn_ut)
        c_gn.append((i_p - i_n) / rate)

    # bias timing: vref directly, the tail current from nb through the tail's exponential
    t_ref, tau_ref = first_order(time, vref, vcm_final, vref_final, TON)
    t10 = crossing(time, nb, nb_final + nn_ut * np.log(0.1), TON)
    t90 = crossing(time, nb, nb_final + nn_ut * np.log(0.9), TON)
    tau_tail = (t90 - t10) / np.log(9.0)
    t_tail = t10 - tau_tail * np.log(1.0 / 0.9) - TON

    ngspice("low_side", {"vref_final": vref_final, "nb_final": nb_final})
    v_source, low = table("low_side.txt", 1)
    v_low = low_side_limit(v_source, low[:, 0], vref_final, resistance) - vcm_final

    return {
        "R": resistance, "V_B": v_b, "V_SGQ": v_sgq, "V_GNQ": v_gnq,
        "T_TAIL": t_tail, "TAU_TAIL": tau_tail, "T_REF": t_ref, "TAU_REF": tau_ref,
        "SLEW_GP": slew_gp, "N_UT": n_ut, "NP_UT": np_ut, "NN_UT": nn_ut,
        "C_GN": float(np.mean(c_gn)), "V_LOW": v_low, "I_ON": i_on, "I_OFF": i_off,
    }


# MODEL AND CIRCUIT WAKE
def model_wake(parameters, vdd):
    with open(os.path.join(FOLDER, "lingm_params.svh"), "w") as handle:
        handle.write(",\n".join(f"        .{key}({value:.6e})" for key, value in parameters.items()) + "\n")
    binary = os.path.join(FOLDER, "model_wake.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("lingm_model.sv", "wake_tb.sv")]
    log = os.path.join(FOLDER, "model_wake.log")
    with open(log, "w") as handle:
        steps = [["iverilog", "-g2012", "-I", FOLDER, "-o", binary, *sources], ["vvp", "-n", binary, f"+vdd={vdd}"]]
        for step in steps:
            if subprocess.run(step, cwd=FOLDER, stdout=handle, stderr=subprocess.STDOUT).returncode != 0:
                raise SystemExit(f"the model's wake failed, see {log}")
    if "model wake done" not in open(log).read():
        raise SystemExit(f"the model's wake did not reach its end, see {log}")
    return {sign: table_wave(f"model_wake_{name}.txt") for name, sign in (("pos", 1), ("neg", -1))}


def table_wave(name):
    time, value = table(name, 1)
    if np.any(np.diff(time) <= 0) or time[-1] < STOP - 1e-9:
        raise SystemExit(f"{name}: time does not rise to the stop time of {STOP * 1e6:g} us")
    return time, value[:, 0]


def circuit_wake():
    ngspice("circuit_wake")
    return {sign: table_wave(f"circuit_wake_{name}.txt") for name, sign in (("pos", 1), ("neg", -1))}


def wake_errors(pairs):
    """Error of each model wake time against the circuit's, in percent of the circuit's."""
    errors = []
    for model_us, circuit_us in pairs:
        if not circuit_us > 0 or not np.isfinite(model_us):
            raise SystemExit("a wake time is not a positive number")
        errors.append(abs(model_us - circuit_us) / circuit_us * 100)
    return errors


def main():
    need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    parameters = derive(vdd)
    for key, value in parameters.items():
        print(f"model_{key.lower()} = {value:.6g}")

    model = model_wake(parameters, vdd)
    circuit = circuit_wake()
    pairs = []
    for name, sign in (("pos", 1), ("neg", -1)):
        pairs.append((settle.settle_time(*model[sign], sign, TON) * 1e6, settle.settle_time(*circuit[sign], sign, TON) * 1e6))
        print(f"model_settle_{name}_us = {pairs[-1][0]:.4f}")
        print(f"circuit_settle_{name}_us = {pairs[-1][1]:.4f}")
    errors = wake_errors(pairs)
    for name, error in zip(("pos", "neg"), errors):
        print(f"wake_err_{name}_pct = {error:.2f}")
    print(f"wake_err_pct = {max(errors):.2f}")


if __name__ == "__main__":
    main()
