"""Frequency model of the loaded tank: f = 1 / (2 pi sqrt(L C))."""

import math

import numpy as np

from frolc import measure, spice

L_COIL = 4.54e-9
BAND_LOW = 2400.0e6
BAND_HIGH = 2483.5e6
CENTER = 2440.0e6
# the model agreement row allows 1% at the band centre
MIN_MARGIN = 0.01 * CENTER
VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.3, 0.9, 1.5
VTUNE_POINTS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
CODES = range(8)
CAL_CODE = 3


def resonance(capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(L_COIL * capacitance))


def capacitance_for(frequency):
    return 1.0 / ((2 * math.pi * frequency) ** 2 * L_COIL)


def phasor(time, value, frequency):
    """Fundamental of a uniformly sampled waveform over whole cycles."""
    period = 1.0 / frequency
    cycles = math.floor((time[-1] - time[0]) / period)
    keep = time >= time[-1] - cycles * period
    time, value = time[keep], value[keep]
    weights = np.exp(-2j * math.pi * frequency * time)
    return 2.0 * np.mean(value * weights)


def differential_capacitance(time, v_p, v_n, i_p, frequency):
    """Capacitance across TP and TN from the current into TP under antiphase drive."""
    admittance = phasor(time, i_p, frequency) / phasor(time, v_p - v_n, frequency)
    return admittance.imag / (2 * math.pi * frequency)


# BLOCK SIMULATIONS

def run_tank(corner, code, vtune, stop_ns=160.0, name="tank"):
    """Loaded VCO transient; returns frequency and peak differential swing late in the run.

    The run starts biased with 0.1 V across the tank, so steady state comes
    sooner than from the EN edge, which the start-up bench covers.
    """
    netlist = spice.vco_fixture(code, vtune, en_delay_ns=None, imbalance=0.1)
    time, node = spice.record(corner, name, f"frolc {name}", netlist, ["tp", "tn"], stop_ns)
    columns = {"vd": node["tp"] - node["tn"]}
    start = (stop_ns - 40.0) * 1e-9
    return (measure.frequency(time, columns["vd"], start=start),
            measure.swing(time, columns["vd"], start=start))


def _drive(corner, name, instance, frequency, amplitude, sweep):
    """Antiphase drive of a tank block; one short transient for each setting."""
    period = 1.0 / frequency
    step = period / 100
    stop = 14 * period
    runs = []
    for index, (label, change) in enumerate(sweep):
        runs.append(f"""{change}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
linearize v(tp) v(tn) i(vp)
wrdata {name}_{index}.txt v(tp) v(tn) i(vp)
destroy all""")
    body = f"""
vsup vdd 0 {{vdd}}
vp tp 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude / 2} {frequency} 0 0 0)
vn tn 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude / 2} {frequency} 0 0 180)
{instance}
.control
set num_threads=1
save v(tp) v(tn) i(vp)
""" + "\n".join(runs) + """
echo "fig done = 1"
.endc
"""
    spice.run(corner, name, spice.deck(f"frolc {name}", corner, body, levels=()), ["done"])
    values = {}
    for index, (label, _) in enumerate(sweep):
        time, columns = measure.read_columns(corner.folder / f"{name}_{index}.txt", ["v_p", "v_n", "i_vp"])
        current_in = -columns["i_vp"]
        # drop the first cycles, where the bias nodes still move
        keep = time > 4 * period
        values[label] = differential_capacitance(time[keep], columns["v_p"][keep], columns["v_n"][keep],
                                                 current_in[keep], frequency)
    return values


def varactor_capacitance(corner, frequency, amplitude):
    sweep = [(vtune, f"alter vtune dc={vtune}") for vtune in VTUNE_POINTS]
    instance = f"vtune vtune 0 dc {VTUNE_POINTS[0]}\nxvar tp tn vtune vmid vpre vdd 0 frolc_varactor"
    return _drive(corner, "varactor", instance, frequency, amplitude, sweep)


def bank_capacitance(corner, frequency, amplitude):
    sweep = []
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        change = "\n".join(f"alter vb{bit} dc={value * corner.vdd}" for bit, value in enumerate(bits))
        sweep.append((code, change))
    instance = "\n".join(f"vb{bit} b{bit} 0 dc 0" for bit in range(3))
    instance += "\nvmid vmid 0 dc {vdd/2}\nxbank tp tn b0 b1 b2 vmid vdd 0 frolc_bank"
    return _drive(corner, "bank", instance, frequency, amplitude, sweep)


# MODEL

class TankModel:
    def __init__(self, corner):
        self.corner = corner
        self.f_cal, self.amplitude = run_tank(corner, CAL_CODE, VTUNE_MID, name="calibration")
        self.c_var = varactor_capacitance(corner, self.f_cal, self.amplitude)
        self.c_bank = bank_capacitance(corner, self.f_cal, self.amplitude)
        self.c_rest = capacitance_for(self.f_cal) - self.c_var[VTUNE_MID] - self.c_bank[CAL_CODE]

    def varactor(self, vtune):
        points = np.array(VTUNE_POINTS)
        return float(np.interp(vtune, points, [self.c_var[v] for v in VTUNE_POINTS]))

    def frequency(self, code, vtune):
        return resonance(self.c_rest + self.varactor(vtune) + self.c_bank[code])

    def margins(self, code):
        return (BAND_LOW - self.frequency(code, VTUNE_LOW), self.frequency(code, VTUNE_HIGH) - BAND_HIGH)

    def pick(self):
        """The covering code whose smaller margin is largest.

        A code covers the band only when both model margins are at least
        MIN_MARGIN, the model's own error. When no code covers, the code with
        the best smaller margin is returned and covered is False.
        """
        best = max(CODES, key=lambda c: min(self.margins(c)))
        return best, min(self.margins(best)) >= MIN_MARGIN

    def table(self):
        rows = []
        for code in CODES:
            rows.append((code, *(self.frequency(code, v) / 1e6 for v in (VTUNE_LOW, VTUNE_MID, VTUNE_HIGH))))
        return rows
