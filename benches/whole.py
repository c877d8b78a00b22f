"""Whole-circuit bench: frolc_top with the synthesised logic, read as a tester would."""

import argparse
import math

import numpy as np

from frolc import measure, model, spice

TCLK_PERIOD = 31.25e-9
TCLK_DELAY = 10e-9
WINDOW = 2 * TCLK_PERIOD
DONE_AFTER = 5 * TCLK_PERIOD  # window opening to DONE
TAIL = 7.5e-9
COUNT_BITS = 13


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, choices=range(8), help="band code; the model picks one when absent")
    parser.add_argument("--vtune", type=float, default=0.9)
    # The tester waits 1 us after EN. The run releases TRST_N at 45 ns, so the window opens on
    # the third TCLK edge at 135 ns, after the slowest start-up (t90 of 119 ns at ss_cold).
    parser.add_argument("--release-ns", type=float, default=45.0, help="TRST_N release")
    options = parser.parse_args()
    release = options.release_ns * 1e-9
    first_edge = TCLK_DELAY + math.ceil((release - TCLK_DELAY) / TCLK_PERIOD) * TCLK_PERIOD
    opening = first_edge + 2 * TCLK_PERIOD
    stop_ns = (opening + DONE_AFTER + TAIL) * 1e9
    corner = spice.Corner()
    code = model.TankModel(corner).pick()[0] if options.code is None else options.code
    bits = [(code >> bit) & 1 for bit in range(3)]
    counts = " ".join(f"count{bit}" for bit in range(COUNT_BITS))
    loads = "\n".join(f"cl{bit} count{bit} 0 5f" for bit in range(COUNT_BITS))
    body = f"""
vsup vdds 0 {{vdd}}
rsup vdds vdd 0.5
ven ens 0 pulse(0 {{vdd}} 5n 0.5n 0.5n 1 2)
ren ens en 50
vtune vts 0 {options.vtune}
rtune vts vtune 1k
vb0 b0s 0 {{{bits[0]}*vdd}}
rb0 b0s b0 1k
vb1 b1s 0 {{{bits[1]}*vdd}}
rb1 b1s b1 1k
vb2 b2s 0 {{{bits[2]}*vdd}}
rb2 b2s b2 1k
vref vrs 0 0.2125
rref vrs vrefamp 1k
vtclk tcs 0 pulse(0 {{vdd}} {TCLK_DELAY} 0.5n 0.5n {TCLK_PERIOD / 2 - 0.5e-9} {TCLK_PERIOD})
rtclk tcs tclk 50
vtrst trs 0 pwl(0 0 {release} 0 {release + 0.5e-9} {{vdd}})
rtrst trs trst_n 50
vtshort tss 0 {{vdd}}
rtshort tss tshort 50
xt vdd 0 en vtune b0 b1 b2 lop lon div16 tclk trst_n tshort vrefamp {counts} done amplow frolc_top
clop lop 0 20f
clon lon 0 20f
cdiv div16 0 5f
cdone done 0 5f
camp amplow 0 5f
{loads}
.ic v(xt.tp)={{vdd/2+0.0005}} v(xt.tn)={{vdd/2-0.0005}}
* Trapezoidal integration with a 20 ps ceiling on the step: at tt, code 3, the tank
* reads 2397 MHz against 2414 MHz at a 4 ps step (0.7% low; 0.4% at 15 ps), where Gear
* read 2363 MHz at 20 ps (2.1% low) and 2395 MHz at 10 ps. The count is judged against
* the tank frequency of this same run. At 5 ps the run with 1,800 MOSFETs took over 40
* minutes, and at 15 ps 19 to 23 minutes a corner with four corners running together.
* The KLU solver was about 1.4 times as fast but failed the first nanoseconds ("timestep
* too small", Newton steps of -1e6 V in the varactor model) at some corner with either
* method and any gmin tried, so the default sparse solver stays.
.option method=trap
.control
set num_threads=1
save v(xt.tp) v(xt.tn) v(lop) v(done) v(amplow) i(vsup) {" ".join(f"v(count{bit})" for bit in range(COUNT_BITS))}
tran 20p {stop_ns:.2f}n
""" + "\n".join(f"let b{bit} = v(count{bit})[length(v(count{bit})) - 1]\necho \"fig count{bit} = $&b{bit}\""
                for bit in range(COUNT_BITS)) + """
* the counts are read first: linearize makes a new plot that holds only its own vectors
let vd = v(xt.tp) - v(xt.tn)
let isup = -i(vsup)
linearize vd v(lop) v(done) v(amplow) isup
wrdata whole.txt vd v(lop) v(done) v(amplow) isup
.endc
"""
    figures = spice.run(corner, "whole", spice.deck("frolc whole circuit", corner, body, levels=("frolc_vco", "frolc_top")),
                        [f"count{bit}" for bit in range(COUNT_BITS)], minutes=90)
    time, wave = measure.read_columns(corner.folder / "whole.txt", ["vd", "lop", "done", "amplow", "isup"])
    half = corner.vdd / 2

    done_edges = measure.crossings(time, wave["done"], "rise", half)
    if done_edges.size == 0:
        raise measure.MeasurementError("DONE never rose")
    t_done = float(done_edges[0])
    span = (opening, t_done)

    tank = measure.frequency(time, wave["vd"], *span)
    lo = measure.frequency(time, wave["lop"] - half, *span)
    swing = measure.swing(time, wave["vd"], *span)
    after_done = (time > t_done + 2e-9)
    if not np.any(after_done):
        raise measure.MeasurementError("the run ends at DONE")
    amplow = int(np.mean(wave["amplow"][after_done]) > half)
    keep = (time > span[0]) & (time < span[1])
    idd = float(np.mean(wave["isup"][keep]))
    count = sum(int(figures[f"count{bit}"] > half) << bit for bit in range(COUNT_BITS))

    print(f"code = {code}")
    print(f"lo_mhz = {lo / 1e6:.2f}")
    print(f"tank_mhz = {tank / 1e6:.2f}")
    print(f"swing_v = {swing:.4f}")
    print(f"count = {count}")
    print(f"count_error = {measure.count_error(count, tank, WINDOW):.3f}")
    print(f"amplow = {amplow}")
    print(f"done_ns = {t_done * 1e9:.1f}")
    print(f"idd_ma = {idd * 1e3:.3f}")


if __name__ == "__main__":
    main()
