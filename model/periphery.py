"""Lowest Va at which the wordline driver and supply selector keep pace with the control's own chain."""

import os

import numpy as np

from model import decks, margins

LOW_ROWS = ["x2"] + [f"x{row}" for row in range(5, 19)]
VMC_LOAD = "109.1f"
VWL_LOAD = "7.12f"
LWL_LOAD = "9.16f"
SAVED = ["v(clk)", "v(rd0)", "v(wr0)", "v(wlen0)", "v(vmc)", "v(vwl)", "v(lwl)", "v(vmax)", "v(va)"]


class PeripheryError(RuntimeError):
    pass


# CLOCK

def period(va):
    """Clock period in seconds, several times the chain's measured length at tt.

    The chain slows by about e for every 60 mV below 0.6 V, as the kit logic goes subthreshold.
    """
    return 100e-9 * max(1.0, np.exp((0.6 - va) / 0.06))


# DECK

def periphery_deck(header, netlist, mode, va, vmax=decks.VMAX):
    clock = period(va)
    edges = [clock, 2 * clock] if mode == "assist" else [clock]
    writes = [False, True] if mode == "assist" else [True]
    stop = edges[-1] + clock
    edge = 100e-12

    def pulse_levels(times_levels):
        points = ["0 0"]
        for time, level in times_levels:
            points.append(f"{time - edge:.6e} {points[-1].split()[1]}")
            points.append(f"{time:.6e} {level}")
        return "pwl(" + " ".join(points) + ")"

    clock_steps = []
    for time in edges:
        clock_steps += [(time, va), (time + clock / 2, 0)]
    wen_steps = [(time - clock / 2, 0 if write else va) for time, write in zip(edges, writes)]
    lines = [f"* periphery pace, {mode} mode, Va {va:.4f} V, clock {clock * 1e9:.1f} ns",
             f".include {header}", f".include {netlist}", "",
             "* SUPPLIES",
             f"vva VA_SRC 0 {va}", "rva VA_SRC VA 1",
             f"vvmax VMAX_SRC 0 {vmax}", "rvmax VMAX_SRC VMAX 1",
             f"vtb VA_TB 0 {va}", f"vtbmax VMAX_TB 0 {vmax}", "",
             "* INPUTS",
             f"vclk CLK_IN 0 {pulse_levels(clock_steps)}",
             f"vwen WEN_IN 0 {pulse_levels([(clock / 4, va)] + wen_steps)}",
             f"vawake AWAKE_IN 0 {pulse_levels([(clock / 4, va)])}",
             f"vaor AOR_IN 0 {va if mode == 'off' else 0}",
             "xbclk CLK CLK_IN VA_TB 0 sg13g2_buf_2",
             "xbcen CEN 0 VA_TB 0 sg13g2_buf_2",
             "xbwen WEN WEN_IN VA_TB 0 sg13g2_buf_2",
             "xbawake AWAKE AWAKE_IN VA_TB 0 sg13g2_buf_2",
             "xbaor AOR AOR_IN VA_TB 0 sg13g2_buf_2",
             "xblow LOW 0 VA_TB 0 sg13g2_buf_2",
             "xbok VAOK VMAX_TB VMAX_TB 0 sg13g2_buf_2", ""]

    # CONTROL
    # Address, data and sense inputs are static and low, so one bench buffer holds them all.
    addresses = " ".join(["LOW"] * 5)
    data = " ".join(["LOW"] * 8)
    sense = " ".join(["LOW"] * 16)
    outputs = (" ".join(f"M{bit}" for bit in range(8)) + " LAT RA0 RA1 RA2 RA3 DEC_EN WLEN0 WLEN1 PCHB0 PCHB1"
               " RD0 RD1 WR0 WR1 WE0 WE1 SAE0 SAE1 " + " ".join(f"DR{bit}" for bit in range(8)) + " BUSY")
    lines += [f"xctl CLK CEN WEN {addresses} {data} AOR RDYB0 LOW {sense} {outputs} AWAKE VA 0 control", "",
              "* SELECTOR",
              "xsel RD0 WR0 VAOK VA VMAX VMC VWL RDYB0 0 supply_selector",
              f"c_vmc VMC 0 {VMC_LOAD}", f"c_vwl VWL 0 {VWL_LOAD}", "",
              "* DRIVERS",
              "* The global wordline follows the decoder enable through one gate on Va, as the row decoder does.",
              "xbgwl GWL DEC_EN VA_TB 0 sg13g2_buf_2",
              "x1 GWL WLEN0 LWL VA VWL VMAX 0 wl_driver",
              "x3 GWL WLEN1 LWL_BLOCK VA VWL VMAX 0 wl_driver",
              f"c_lwl LWL 0 {LWL_LOAD}", f"c_lwl_block LWL_BLOCK 0 {LWL_LOAD}"]
    for row in LOW_ROWS:
        lines += [f"{row} 0 WLEN0 LWL_{row} VA VWL VMAX 0 wl_driver", f"c_{row} LWL_{row} 0 {LWL_LOAD}"]
    lines += ["", ".control", decks.OPTIONS, "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(SAVED),
              f"tran {clock / 20:.4e} {stop:.6e}",
              "wrdata periphery.txt " + " ".join(SAVED), ".endc", ".end", ""]
    return "\n".join(lines)


# MEASURES

def crossing(time, signal, level, after, rising=True):
    """First time after a start at which a signal passes a level, or None."""
    above = signal >= level if rising else signal <= level
    candidates = np.flatnonzero(above[1:] & ~above[:-1] & (time[1:] > after)) + 1
    if candidates.size == 0:
        return None
    index = candidates[0]
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def keeps_pace(mode, va, waves, vmax=decks.VMAX):
    """True when the wordline and, assisted, VMC settle within the control's own timing."""
    time = waves["time"]
    clock = period(va)
    half = va / 2
    if mode == "assist":
        read_edge = clock
        rd = crossing(time, waves["v(rd0)"], half, read_edge)
        wlen = crossing(time, waves["v(wlen0)"], half, read_edge)
        if rd is None or wlen is None:
            return False
        vmc = crossing(time, waves["v(vmc)"], vmax - 0.03, rd)
        if vmc is None or vmc > wlen:
            return False
        write_edge, target = 2 * clock, 0.9 * vmax
    else:
        write_edge, target = clock, 0.9 * va
    rise = crossing(time, waves["v(wlen0)"], half, write_edge)
    if rise is None:
        return False
    fall = crossing(time, waves["v(wlen0)"], half, rise, rising=False)
    wordline = crossing(time, waves["v(lwl)"], target, rise)
    if fall is None or wordline is None:
        return False
    return wordline - rise <= 0.5 * (fall - rise)


def read_waves(folder):
    columns = margins.read_wrdata(os.path.join(folder, "periphery.txt"), ["time"] + SAVED)
    return dict(zip(["time"] + SAVED, columns))


def paces(header, netlist, mode, va, folder):
    run = os.path.join(folder, f"periphery_{mode}_{va * 1000:.0f}mv")
    decks.run_ngspice(periphery_deck(header, netlist, mode, va), run, "periphery")
    return keeps_pace(mode, va, read_waves(run))


# SEARCH

def lowest_va(passes, low, high, resolution):
    """Bisection for the lowest Va that passes, with a failing low end and a passing high end.

    An end is simulated only when the bisection never left it, because a pass or a fail inside the range already
    bounds it for a periphery that works better at a higher Va.
    """
    passed = failed = False
    while high - low > resolution:
        middle = round((low + high) / 2, 4)
        if passes(middle):
            high, passed = middle, True
        else:
            low, failed = middle, True
    if not passed and not passes(high):
        raise PeripheryError(f"the periphery does not keep pace even at Va {high:.3f} V")
    if not failed and passes(low):
        raise PeripheryError(f"the periphery still keeps pace at Va {low:.3f} V, the bottom of the search")
    return high
