"""Margin and periphery decks of the fail-bit model, and the ngspice runs that read them."""

import os
import re
import subprocess

import numpy as np

from model import margins

VMAX = 1.2
SWEEP_BOTTOM = -0.3
# DC STEPS
# The butterfly keeps the one-cell bench's 5 mV step. The write steps by 5 mV instead of 2 mV. Side by side at tt,
# Va 0.4 V, assist off, 100 instances, that moved the mean write margin by 0.9 mV and its sigma by 0.01 mV and cut
# the sweep from 62 s to 48 s. Single cells moved by up to 29 mV, because a cell that snaps shifts the Newton path of
# the next points, so only the statistics are taken from these decks.
BUTTERFLY_STEP = 0.005
WRITE_STEP = 0.005
# A snap that still fails to converge at 5 mV (assisted, Va 0.9 V) converges at the one-cell bench's own step.
FINE_WRITE_STEP = 0.002
WRITE_DRIVE_OHMS = 10
OPTIONS = "option method=gear reltol=1e-4"
# When one cell snaps during the write sweep, ngspice falls back on gmin and source stepping, which restart every
# cell from scratch and can flip cells short of their trip point. The margin decks get more Newton iterations and no
# stepping instead, so that a point that still fails to converge stops the run.
MARGIN_OPTIONS = OPTIONS + " itl2=2000 gminsteps=0 srcsteps=0"

# Setting the kit's mismatch sigmas to zero after the corner library leaves every agauss() at its mean.
NOMINAL_PARAMS = ".param " + " ".join(
    f"sg13g2_lv_{device}_{name}_mm=0"
    for device in ("nmos", "pmos")
    for name in ("delvto", "factuo", "dw", "dl"))


class DeckError(RuntimeError):
    def __init__(self, message, unconverged=False):
        super().__init__(message)
        self.unconverged = unconverged


# RAILS BY MODE

def rails(mode, va, vmax=VMAX):
    """Cell supply and wordline levels of the read and the write."""
    if mode == "assist":
        return {"read_vmc": vmax, "read_wl": va, "write_vmc": va, "write_wl": vmax}
    if mode == "off":
        return {"read_vmc": va, "read_wl": va, "write_vmc": va, "write_wl": va}
    raise DeckError(f"unknown mode {mode!r}, expected assist or off")


# MARGIN DECK

def margin_deck(header, netlist, mode, va, instances, nominal=False, vmax=VMAX,
                butterfly_step=BUTTERFLY_STEP, write_step=WRITE_STEP, hold=True):
    """Read, write and hold sweeps of many bitcells at one Va, each instance its own draw."""
    levels = rails(mode, va, vmax)
    lines = [f"* bitcell margins, {mode} mode, Va {va:.3f} V, {instances} instances",
             f".include {header}"]
    if nominal:
        lines.append(NOMINAL_PARAMS)
    lines += [f".include {netlist}", "",
              f"vmc VMC 0 {levels['read_vmc']}",
              f"vnw VNW 0 {vmax}",
              f"vwl WL 0 {levels['read_wl']}",
              f"vbl BLD 0 {va}",
              f"vblb BLB 0 {va}",
              f"vforce FORCE 0 0", ""]

    # INSTANCES
    # Each cell has its own bitline resistor and its own pair of forcing sources copied from one swept source, so
    # that every sweep drives all cells at once while each cell keeps its own mismatch draw.
    for index in range(instances):
        lines += [f"x{index} BL{index} BLB WL VMC VNW 0 bitcell",
                  f"rbl{index} BLD BL{index} 1",
                  f"eq{index} FQ{index} 0 FORCE 0 1",
                  f"rq{index} FQ{index} x{index}.q 1",
                  f"eqb{index} FQB{index} 0 FORCE 0 1",
                  f"rqb{index} FQB{index} x{index}.qb 1e12"]
    lines.append(".nodeset " + " ".join(f"v(x{index}.q)={levels['write_vmc']} v(x{index}.qb)=0"
                                        for index in range(instances)))

    nodes = " ".join(f"v(x{index}.q) v(x{index}.qb)" for index in range(instances))
    forced_q = [f"alter rq{index} 1" for index in range(instances)] + \
               [f"alter rqb{index} 1e12" for index in range(instances)]
    forced_qb = [f"alter rq{index} 1e12" for index in range(instances)] + \
                [f"alter rqb{index} 1" for index in range(instances)]
    floating = [f"alter rq{index} 1e12" for index in range(instances)]

    def butterfly(kind, vmc):
        top = vmc + 0.3
        return ([f"dc vforce {SWEEP_BOTTOM} {top:.4f} {butterfly_step}",
                 f"wrdata {kind}_forced_q.txt {nodes}"] + forced_qb +
                [f"dc vforce {SWEEP_BOTTOM} {top:.4f} {butterfly_step}",
                 f"wrdata {kind}_forced_qb.txt {nodes}"] + forced_q)

    control = [".control", MARGIN_OPTIONS, "set wr_singlescale", "set wr_vecnames", "",
               "* read"] + butterfly("read", levels["read_vmc"])
    if hold:
        control += ["", "* hold", f"alter vwl dc = 0", f"alter vmc dc = {va}"] + butterfly("hold", va)

    # The write sweeps BL down from the precharge level from Q high, as in the one-cell bench, but through 10 ohm
    # rather than 100. Through 100 ohm a snapping cell lifted its own BL by up to 3 mV, which broke the falling sweep
    # at the 2 mV retry step (assisted, Va 0.9 V). Side by side on 100 instances (assisted, Va 0.8 V) 10 ohm moved
    # the mean write margin by -0.6 mV and its sigma by +1.4 mV, and converged at 5 mV where 100 ohm did not.
    control += ["", "* write", f"alter vwl dc = {levels['write_wl']}", f"alter vmc dc = {levels['write_vmc']}"]
    control += floating + [f"alter rbl{index} {WRITE_DRIVE_OHMS}" for index in range(instances)]
    control += [f"dc vbl {va:.4f} {SWEEP_BOTTOM} {-write_step}",
                f"wrdata write_sweep.txt {' '.join(f'v(bl{index}) v(x{index}.q) v(x{index}.qb)' for index in range(instances))}",
                ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def read_margins(folder, instances, hold=True):
    """Margins in volts of every instance, as {kind: array}."""
    found = {}
    kinds = ["read", "hold"] if hold else ["read"]
    for kind in kinds:
        names = [f"v(x{index}.q)" for index in range(instances)] + [f"v(x{index}.qb)" for index in range(instances)]
        forced_q = margins.read_wrdata(os.path.join(folder, f"{kind}_forced_q.txt"), names)
        forced_qb = margins.read_wrdata(os.path.join(folder, f"{kind}_forced_qb.txt"), names)
        found[kind] = np.array([
            margins.butterfly_margin(np.column_stack([forced_q[index], forced_q[instances + index]]),
                                     np.column_stack([forced_qb[index], forced_qb[instances + index]]))
            for index in range(instances)])
    names = []
    for index in range(instances):
        names += [f"v(bl{index})", f"v(x{index}.q)", f"v(x{index}.qb)"]
    sweep = margins.read_wrdata(os.path.join(folder, "write_sweep.txt"), names)
    found["write"] = np.array([margins.write_margin(*sweep[3 * index:3 * index + 3]) for index in range(instances)])
    return found


# NGSPICE

ERROR_PATTERNS = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                            r"no such vector|could not find|unknown subckt", re.IGNORECASE | re.MULTILINE)


def run_ngspice(deck_text, folder, name):
    """Runs one deck in its own folder and fails on any error in its log."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    error = ERROR_PATTERNS.search(text)
    if result.returncode != 0 or error:
        found = error.group(0).strip() if error else f"exit status {result.returncode}"
        unconverged = bool(re.search(r"timestep too small|trouble with node", text, re.IGNORECASE))
        raise DeckError(f"ngspice failed on {deck} ({found}); see {log}", unconverged)
    return text
