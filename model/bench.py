"""Model bench: block runs for the parameters, one transistor kick run, the model against it."""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from model import spice
from model.buffer import Buffer, KickBench, Loop, Transfer, kick_train
from model.charge import droop
from model.measure import level_at, loop_parameters, settling_time, worst
from model.noise import noise_figures, output_noise
from model.sar import Sar, linearity, ramp_codes

ROOT = Path(__file__).resolve().parents[1]

TOLERANCE = 1e-3            # settling band, V
WINDOW = 590e-9             # the DAC opens at t + 600 ns
KICK_START = 70e-6
KICKS = 10                  # pulses of benches/kick_train.inc
TARGET = 1.2                # buffer input is TARGET times the divider ratio 26/30
DIVIDER = 26 / 30

# decoupling 25 pF, AC load 27 pF (DAC connected), DAC 2 pF: the macro benches' sizes
DECOUPLING_W = "129.1u"
LOAD_W = "134.2u"
DAC_W = "36.5u"
WIRE_C = "80f"

BLOCK_SUPPLY = """VDD avdd 0 {vdd}
IBIAS 0 ibias {bias:.6g}
"""

DC_DECK = """model dc: ref_buffer alone, output held, current against input error; capacitors
.include {header}
.include {netlist}
{supply}VINP inp 0 {vinp:.6g}
VOUT out 0 {target}
XBUF avdd 0 inp out out ibias 0 ref_buffer

* lone capacitors, each read from its AC current
VCDEC cdec 0 DC 0 AC 1
XCDEC cdec 0 cap_cmim w={decoupling} l={decoupling}
VCLOAD cload 0 DC 0 AC 1
XCLOAD cload 0 cap_cmim w={load} l={load}
VCDAC cdac 0 DC 0 AC 1
XCDAC cdac 0 cap_cmim w={dac} l={dac}
VCWIRE cwire 0 DC 0 AC 1
XCWIRE cwire 0 cparasitic c={wire}

.control
set num_threads=1
dc VOUT 1.0 1.4 2m
let error = v(inp) - v(xbuf.tap)
let current = i(vout)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt error current
ac lin 1 1meg 1meg
let c_decoupling = -imag(i(vcdec))/(2*pi*1meg)
let c_load = -imag(i(vcload))/(2*pi*1meg)
let c_dac = -imag(i(vcdac))/(2*pi*1meg)
let c_wire = -imag(i(vcwire))/(2*pi*1meg)
print c_decoupling c_load c_dac c_wire
.endc
.end
"""

LOOP_DECK = """model loop: ref_buffer alone, loop gain by a Tian probe between out and fb, 27 pF
.include {header}
.include {netlist}
{supply}VINP inp 0 {vinp:.6g}
XBUF avdd 0 inp out fb ibias 0 ref_buffer
XCLOAD out 0 cap_cmim w={load} l={load}
VPROBE fb out DC 0 AC 0
IPROBE 0 out DC 0 AC 0

.control
set num_threads=1
save out fb vprobe#branch xbuf.tap
op
let vout_v = v(out)
print vout_v
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 10 1g
let vy = v(fb)
let vx = v(out)
let beta = v(xbuf.tap)/v(fb)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 1g
let tv = -ac1.vx/ac1.vy
let iy = -i(vprobe)
let ti = -(iy - 1)/iy
let loop = (tv*ti - 1)/(2 + tv + ti)
let loop_re = real(loop)
let loop_im = imag(loop)
let beta_re = real(ac1.beta)
let beta_im = imag(ac1.beta)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im beta_re beta_im
.endc
.end
"""

BUFFER_NOISE_DECK = """model buffer noise: ref_buffer alone into 25 pF, noiseless bias and input
.include {header}
.include {netlist}
* KLU breaks .noise, so this deck goes back to the default solver
.option sparse
{supply}VINP inp 0 DC {vinp:.6g} AC 1
XBUF avdd 0 inp out out ibias 0 ref_buffer
XCDEC out 0 cap_cmim w={decoupling} l={decoupling}

.control
set num_threads=1
op
let vout_v = v(out)
print vout_v
noise v(out) VINP dec 20 10 1meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_buffer.txt onoise_spectrum inoise_spectrum
.endc
.end
"""

CORE_NOISE_DECK = """model core noise: core, amplifier, start-up, trim and mux, noise at the buffer input
.include {header}
.include {netlist}
* KLU breaks .noise, so this deck goes back to the default solver
.option sparse
VAVDD avdd_src 0 DC {{vdd}} AC 1
RAVDD avdd_src avdd 10
CAVDD avdd 0 1u
VDVDD dvdd_src 0 {{dvdd}}
RDVDD dvdd_src dvdd 10
CDVDD dvdd 0 1u

* trim code 16, normal mode, ATEST behind the tester's meter
RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k
VSEL sel_low 0 0
RSV sel_low sel_vbg 1k
RSP sel_low sel_ptat 1k
RSO sel_low sel_vout 1k
RSF sel_low force 1k
RMETER atest 0 1G

* VOUT held at its level; the buffer's bias diode loads ib_buf
VOUT vout 0 {target}
XMBIAS ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=4u

XCORE avdd 0 vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf bg_core
XAMP avdd 0 vb va vg ib_ea bg_erramp
XSTART avdd 0 vg bg_startup
XTRIM trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 0 bg_trim
XMUX avdd 0 dvdd vbg vptat vbgf vout bufin atest sel_vbg sel_ptat sel_vout force force_hv test_mux
XWBUFIN bufin 0 cparasitic c=40f
XWVBGF vbgf 0 cparasitic c=40f

.control
set num_threads=1
* The operating point is a 60 us transient from zero at full supply, steps held to 10 ns, as
* in the macro's op benches; the printed level shows the state reached.
optran 0 0 0 10n 60u 0
op
let bufin_v = v(bufin)
print bufin_v
noise v(bufin) VAVDD dec 20 10 1meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_core.txt onoise_spectrum
.endc
.end
"""

KICK_DECK = """model kick: whole macro from an AVDD ramp, then ten 2 pF DAC kicks at 1 MHz
.include {header}
.include {netlist}
.include {root}/ip/misabref.spice
.include {tac}
.include {root}/benches/macro_pins.inc
.param ramp=10u tkick={kick_start}
.csparam tkick={{tkick}}
.csparam tstop={{tkick+{kicks}u}}

.include {root}/benches/kick_train.inc

.control
set num_threads=1
save v(vout) v(xdut.bufin)
tran 2n $&tstop 0 10n
let t_level = tkick - 100n
meas tran vout_before find v(vout) at=$&t_level
let vout_v = vout_before
print vout_v
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(vout) v(xdut.bufin)
.endc
.end
"""


class BenchError(RuntimeError):
    """A figure that the bench cannot give."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), temp


def local_include(source, folder):
    """A copy of an include file whose own paths hold from folder.

    ngspice reads $ROOT literally and folds the case of model strings, so a file named by
    $ROOT is copied into the run folder under a lower-case name, and relative includes are
    made absolute.
    """
    source = Path(source)
    text = source.read_text()

    def rooted(match):
        target = ROOT / match.group(1)
        if not target.is_file():
            raise BenchError(f"{source.name} needs {target} (make logic builds it)")
        name = "root_" + target.name.lower()
        shutil.copyfile(target, folder / name)
        return "./" + name

    text = re.sub(r"\$ROOT/([\w./-]+)", rooted, text)
    text = re.sub(r"^(\.include\s+)(?![/$])(\S+)",
                  lambda m: m.group(1) + str((source.parent / m.group(2)).resolve()),
                  text, flags=re.MULTILINE | re.IGNORECASE)
    path = folder / ("local_" + source.name)
    path.write_text(text)
    return path


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def check_level(name, value, low, high):
    if not low <= value <= high:
        raise BenchError(f"{name} = {value:.4f} lies outside {low} to {high}: wrong state")
    return value


def simulate(folder, header, netlist, temp):
    """All transistor runs; the kick runs beside the block runs."""
    vinp = TARGET * DIVIDER
    bias = 4e-6 * (273.15 + temp) / 300.15
    common = {
        "header": header, "netlist": netlist, "root": ROOT, "vinp": vinp, "target": TARGET,
        "supply": BLOCK_SUPPLY.format(vdd="{vdd}", bias=bias), "decoupling": DECOUPLING_W,
        "load": LOAD_W, "dac": DAC_W, "wire": WIRE_C, "kicks": KICKS,
        "kick_start": f"{KICK_START * 1e6:g}u",
    }
    tac = local_include(ROOT / "benches" / "misabref_tac.inc", folder)
    kick = write(folder, "kick.sp", KICK_DECK.format(tac=tac, **common))
    process, log = spice.start(kick, folder)
    try:
        logs = {}
        for name, deck in (("dc", DC_DECK), ("loop", LOOP_DECK),
                           ("noise_buffer", BUFFER_NOISE_DECK), ("noise_core", CORE_NOISE_DECK)):
            logs[name] = spice.run(write(folder, name + ".sp", deck.format(**common)), folder)
    except BaseException:
        process.kill()
        process.wait()
        log.close()
        raise
    logs["kick"] = spice.finish(process, log, kick)
    return logs


def block_parameters(folder, logs):
    capacitance = {name: spice.printed(logs["dc"], name)
                   for name in ("c_decoupling", "c_load", "c_dac", "c_wire")}
    for name, value in capacitance.items():
        if not 1e-15 < value < 1e-10:
            raise BenchError(f"{name} = {value:.4g} F is no capacitor of this bench")

    table = spice.read_table(folder / "transfer.txt", ("error", "current"))
    transfer = Transfer(table["error"], table["current"])

    vout = check_level("block_vout_v", spice.printed(logs["loop"], "vout_v"), 1.164, 1.236)
    table = spice.read_table(folder / "loop.txt",
                             ("frequency", "loop_re", "loop_im", "beta_re", "beta_im"))
    figures = loop_parameters(table["frequency"], table["loop_re"] + 1j * table["loop_im"],
                              table["beta_re"] + 1j * table["beta_im"], capacitance["c_load"])
    loop = Loop(figures["dc_gain"], figures["gbw_hz"], figures["second_pole_hz"],
                figures["beta"], capacitance["c_load"], figures["beta_fast"],
                figures["divider_tau"])

    check_level("block_noise_vout_v", spice.printed(logs["noise_buffer"], "vout_v"), 1.164, 1.236)
    bufin = check_level("block_bufin_v", spice.printed(logs["noise_core"], "bufin_v"), 1.0, 1.1)
    buffer_table = spice.read_table(folder / "noise_buffer.txt",
                                    ("frequency", "onoise_spectrum", "inoise_spectrum"))
    core_table = spice.read_table(folder / "noise_core.txt", ("frequency", "onoise_spectrum"))
    buffer_density, core_density = output_noise(
        buffer_table["frequency"], buffer_table["onoise_spectrum"],
        buffer_table["inoise_spectrum"], core_table["frequency"], core_table["onoise_spectrum"])
    noise = noise_figures(buffer_table["frequency"], buffer_density, core_density)
    return capacitance, transfer, loop, figures, noise, {"vout": vout, "bufin": bufin}


def transistor_kick(folder, log):
    vout = check_level("transistor_vout_v", spice.printed(log, "vout_v"), 1.164, 1.236)
    table = spice.read_table(folder / "kick.txt", ("time", "v(vout)"))
    time, level = table["time"] - KICK_START, table["v(vout)"]
    before = level_at(time, level, -100e-9)
    if abs(before - vout) > 1e-6:
        raise BenchError("the kick table and the printed level disagree")
    return kick_figures(time, level, before)


def kick_figures(time, level, before):
    """Settling, droop and errors of every kick of a train starting at time zero."""
    settle, droops, late = [], [], []
    for k in range(KICKS):
        start = k * 1e-6
        settle.append(settling_time(time, level, start, before, TOLERANCE, WINDOW))
        inside = (time >= start) & (time <= start + 20e-9)
        droops.append(float(np.min(level[inside])) - before)
        late.append(level_at(time, level, start + 500e-9) - before)
    end = level_at(time, level, (KICKS - 1) * 1e-6 + 950e-9) - before
    return {
        "settle": max(settle),
        "droop": worst(droops)[0],
        "error_500ns": worst(late)[0],
        "error_950ns": end,
        "level": before,
    }


def evaluate(folder, logs):
    capacitance, transfer, loop, figures, noise, levels = block_parameters(folder, logs)
    transistor = transistor_kick(folder, logs["kick"])

    buffer = Buffer(loop, transfer)
    c_net = capacitance["c_decoupling"] + capacitance["c_wire"]
    bench = KickBench(c_net=c_net, c_dac=capacitance["c_dac"], v_settled=levels["vout"],
                      kicks=KICKS)
    time, level = kick_train(buffer, bench)
    model = kick_figures(time, level, levels["vout"])
    model["droop"] = -droop(levels["vout"], c_net, capacitance["c_dac"])

    sar = Sar()
    _, codes, bit_errors = ramp_codes(buffer, sar, c_net, levels["vout"])
    dnl, inl = linearity(codes, sar.units, 16)
    lsb = levels["vout"] / sar.units

    # error the buffer's input sees right after a kick, and the sweep's current there
    kick_error = transfer.balance - DIVIDER * model["droop"]

    lines = [
        ("block_vout_v", levels["vout"]),
        ("block_bufin_v", levels["bufin"]),
        ("block_aol_db", 20 * math.log10(loop.dc_gain)),
        ("block_gbw_mhz", loop.gbw_hz / 1e6),
        ("block_second_pole_mhz", loop.second_pole_hz / 1e6),
        ("block_margin_deg", figures["margin_deg"]),
        ("block_divider_fast_ratio", loop.beta_fast / loop.beta),
        ("block_divider_tau_ns", loop.divider_tau * 1e9),
        ("block_transfer_slope_us", transfer.slope * 1e6),
        ("block_kick_current_ua", transfer.at(kick_error) * 1e6),
        ("transistor_vout_v", transistor["level"]),
        ("transistor_droop_mv", transistor["droop"] * 1e3),
        ("transistor_settle_ns", transistor["settle"] * 1e9),
        ("transistor_error_500ns_mv", transistor["error_500ns"] * 1e3),
        ("transistor_error_950ns_mv", transistor["error_950ns"] * 1e3),
        ("model_droop_mv", model["droop"] * 1e3),
        ("model_settle_ns", model["settle"] * 1e9),
        ("model_error_500ns_mv", model["error_500ns"] * 1e3),
        ("model_error_950ns_mv", model["error_950ns"] * 1e3),
        ("settle_error_pct",
         abs(model["settle"] - transistor["settle"]) / transistor["settle"] * 100),
    ]
    for index, error in enumerate(bit_errors):
        lines.append((f"model_ref_error_bit{sar.bits - 1 - index}_mv", error * 1e3))
    lines += [
        ("model_dnl_lsb", float(np.max(np.abs(dnl)))),
        ("inl_lsb", float(np.max(np.abs(inl)))),
        ("model_noise_buffer_uvrms", noise["buffer"] * 1e6),
        ("model_noise_core_uvrms", noise["core"] * 1e6),
        ("model_noise_uvrms", noise["total"] * 1e6),
        ("model_noise_lsb", noise["total"] / lsb),
    ]
    for name, value in lines:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return lines


def main():
    try:
        folder, header, netlist, temp = environment()
        logs = simulate(folder, header, netlist, temp)
        lines = evaluate(folder, logs)
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("# block_*: block runs; transistor_*: the macro's kick run; model_*, settle_error_pct")
    print("# and inl_lsb: the Python model on the block runs' parameters")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
