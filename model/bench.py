"""Model bench: block runs for the parameters, one transistor kick run, the model against it."""

import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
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
TARGET = 1.2                # level at which the core run and the DC sweep hold VOUT
FIRST_DECISION = Sar().bit_time

BLOCK_SUPPLY = """VDD avdd 0 {vdd}
IBIAS 0 ibias {bias:.8g}
"""

DC_DECK = """model dc: ref_buffer alone, output held, current against input error; capacitors
.include {header}
.include {netlist}
{supply}VINP inp 0 {vinp:.8g}
VOUT out 0 {target}
XBUF avdd 0 inp out out ibias 0 ref_buffer

* lone capacitors, each read from its AC current
VCDEC cdec 0 DC 0 AC 1
XCDEC cdec 0 cap_cmim {decoupling}
VCLOAD cload 0 DC 0 AC 1
XCLOAD cload 0 cap_cmim {load}
VCDAC cdac 0 DC 0 AC 1
XCDAC cdac 0 cap_cmim {dac}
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
{supply}VINP inp 0 {vinp:.8g}
XBUF avdd 0 inp out fb ibias 0 ref_buffer
XCLOAD out 0 cap_cmim {load}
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
{supply}VINP inp 0 DC {vinp:.8g} AC 1
XBUF avdd 0 inp out out ibias 0 ref_buffer
XCDEC out 0 cap_cmim {decoupling}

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

* VOUT held at its level; the buffer's bias diode loads ib_buf through a sense source
VOUT vout 0 {target}
VBIAS ib_buf ib_diode 0
XMBIAS ib_diode ib_diode 0 0 sg13_hv_nmos {bias_diode}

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
let ib_buf_a = i(vbias)
print bufin_v ib_buf_a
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
.param ramp={ramp} tkick={tkick}
.csparam tkick={{tkick}}
.csparam tstop={tstop:.8g}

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


@dataclass(frozen=True)
class Sizes:
    """Capacitors and kick timing of the macro's benches, as their files hold them."""

    decoupling: str         # cap_cmim parameters, w=... l=...
    load: str
    dac: str
    wire: str               # cparasitic value
    ramp: str
    tkick: str
    kicks: int
    period: float
    connected: float
    bias_diode: str         # ref_buffer's XMNB, w=... l=...

    @property
    def kick_start(self):
        return spice.number(self.tkick)

    def kick_bench(self, c_net, c_dac, v_settled):
        return KickBench(c_net=c_net, c_dac=c_dac, v_settled=v_settled, kicks=self.kicks,
                         period=self.period, connected=self.connected)


def bench_line(path, pattern, what):
    """The groups of the one line of a bench file that matches pattern. A group named n1 or
    n2 must hold a SPICE number."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, and it holds {what}")
    found = list(re.finditer(pattern, path.read_text(), re.MULTILINE | re.IGNORECASE))
    if len(found) != 1:
        raise BenchError(f"{path.name} holds {len(found)} lines of {what} instead of one")
    for name, text in found[0].groupdict().items():
        if name.startswith("n"):
            try:
                spice.number(text)
            except spice.SimulationError as error:
                raise BenchError(f"{path.name}, {what}: {error}") from error
    return found[0].groups()


def bench_sizes(root=None):
    benches = Path(root or ROOT) / "benches"
    pins, train = benches / "macro_pins.inc", benches / "kick_train.inc"
    kick, loop = benches / "kick.sp", benches / "buffer_loop.sp"
    plates = r"(w=(?P<n1>\S+)\s+l=(?P<n2>\S+))\s*(?:;.*)?$"

    decoupling, _, _ = bench_line(pins, r"^XCDEC\s+vout\s+0\s+cap_cmim\s+" + plates,
                                  "the decoupling capacitor")
    dac, _, _ = bench_line(train, r"^XCDAC\s+dac\s+0\s+cap_cmim\s+" + plates,
                           "the DAC capacitor")
    width, period, pulses = bench_line(
        train, r"^VCONN\s+\S+\s+0\s+PULSE\(\s*\{vdd\}\s+0\s+\{tkick\}\s+\S+\s+\S+\s+"
        r"(?P<n1>\S+)\s+(?P<n2>\S+)\s+(\d+)\s*\)", "the DAC's connecting pulse")
    ramp, tkick = bench_line(kick, r"^\.param\s+ramp=(?P<n1>\S+)\s+tkick=(?P<n2>\S+)\s*$",
                             "the kick start")
    (kicks,) = bench_line(kick, r"^\s*while\s+k\s*<\s*(\d+)\s*$", "the count of kicks")

    # buffer_loop sweeps the decoupling, and its second value is the 27 pF with the DAC on
    (load,) = bench_line(loop, r"^\s*foreach\s+cw\s+\S+\s+(?P<n1>\S+)\s*$",
                         "the decoupling sweep")
    bench_line(loop, r"^(XCDEC)\s+out\s+0\s+cap_cmim\s+w=\{cw\}\s+l=\{cw\}\s*$",
               "the swept decoupling")
    (wire,) = bench_line(loop, r"^XWVOUT\s+out\s+0\s+cparasitic\s+c=(?P<n1>\S+)\s*$",
                         "the wire load")

    # the core's run loads ib_buf with a copy of the buffer's bias diode
    diode, _, _ = bench_line(Path(root or ROOT) / "ip" / "ref_buffer.spice",
                             r"^XMNB\s+ibias\s+ibias\s+avss\s+avss\s+sg13_hv_nmos\s+" + plates,
                             "the buffer's bias diode")

    if int(kicks) != int(pulses):
        raise BenchError(f"kick.sp judges {kicks} kicks and kick_train.inc fires {pulses}")
    return Sizes(decoupling=decoupling, load=f"w={load} l={load}", dac=dac, wire=wire,
                 ramp=ramp, tkick=tkick, kicks=int(kicks), period=spice.number(period),
                 connected=spice.number(width), bias_diode=diode)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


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


def core_levels(log):
    """bufin and the bias current into the buffer's diode, from the core's run."""
    bufin = check_level("block_bufin_v", spice.printed(log, "bufin_v"), 1.0, 1.1)
    bias = spice.printed(log, "ib_buf_a")
    if not (math.isfinite(bias) and bias > 0):
        raise BenchError(f"bg_core delivers no bias current into ref_buffer ({bias:.4g} A)")
    return bufin, bias


def simulate(folder, header, netlist, sizes):
    """All transistor runs. The core runs first, because the buffer's runs take their bias
    current and input level from it, and the kick runs beside them."""
    common = {"header": header, "netlist": netlist, "root": ROOT, "target": TARGET,
              "decoupling": sizes.decoupling, "load": sizes.load, "dac": sizes.dac,
              "wire": sizes.wire, "bias_diode": sizes.bias_diode}
    tac = local_include(ROOT / "benches" / "misabref_tac.inc", folder)
    tstop = sizes.kick_start + sizes.kicks * sizes.period
    kick = write(folder, "kick.sp", KICK_DECK.format(tac=tac, ramp=sizes.ramp, tkick=sizes.tkick,
                                                    tstop=tstop, **common))
    process, log = spice.start(kick, folder)
    try:
        core = write(folder, "noise_core.sp", CORE_NOISE_DECK.format(**common))
        logs = {"noise_core": spice.run(core, folder)}
        bufin, bias = core_levels(logs["noise_core"])
        supply = BLOCK_SUPPLY.format(vdd="{vdd}", bias=bias)
        for name, deck in (("dc", DC_DECK), ("loop", LOOP_DECK),
                           ("noise_buffer", BUFFER_NOISE_DECK)):
            text = deck.format(supply=supply, vinp=bufin, **common)
            logs[name] = spice.run(write(folder, name + ".sp", text), folder)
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
    bufin, bias = core_levels(logs["noise_core"])
    buffer_table = spice.read_table(folder / "noise_buffer.txt",
                                    ("frequency", "onoise_spectrum", "inoise_spectrum"))
    core_table = spice.read_table(folder / "noise_core.txt", ("frequency", "onoise_spectrum"))
    buffer_density, core_density = output_noise(
        buffer_table["frequency"], buffer_table["onoise_spectrum"],
        buffer_table["inoise_spectrum"], core_table["frequency"], core_table["onoise_spectrum"])
    noise = noise_figures(buffer_table["frequency"], buffer_density, core_density)
    levels = {"vout": vout, "bufin": bufin, "bias": bias}
    return capacitance, transfer, loop, figures, noise, levels


def transistor_kick(folder, log, timing):
    vout = check_level("transistor_vout_v", spice.printed(log, "vout_v"), 1.164, 1.236)
    table = spice.read_table(folder / "kick.txt", ("time", "v(vout)"))
    time, level = table["time"] - timing.kick_start, table["v(vout)"]
    before = level_at(time, level, -100e-9)
    if abs(before - vout) > 1e-6:
        raise BenchError("the kick table and the printed level disagree")
    return kick_figures(time, level, before, timing)


def kick_figures(time, level, before, timing):
    """Settling, droop and errors of every kick of a train starting at time zero.

    Settling is judged up to 10 ns before the DAC opens, because the opening switch moves
    the net.
    """
    window = timing.connected - 10e-9
    settle, droops, early, late = [], [], [], []
    for k in range(timing.kicks):
        start = k * timing.period
        settle.append(settling_time(time, level, start, before, TOLERANCE, window))
        inside = (time >= start) & (time <= start + 20e-9)
        droops.append(float(np.min(level[inside])) - before)
        early.append(level_at(time, level, start + FIRST_DECISION) - before)
        late.append(level_at(time, level, start + 500e-9) - before)
    end = level_at(time, level, (timing.kicks - 1) * timing.period + 950e-9) - before
    return {
        "settle": max(settle),
        "droop": worst(droops)[0],
        "error_80ns": worst(early)[0],
        "error_500ns": worst(late)[0],
        "error_950ns": end,
        "level": before,
    }


def evaluate(folder, logs, sizes=None):
    if sizes is None:
        sizes = bench_sizes()
    capacitance, transfer, loop, figures, noise, levels = block_parameters(folder, logs)
    transistor = transistor_kick(folder, logs["kick"], sizes)

    buffer = Buffer(loop, transfer)
    c_net = capacitance["c_decoupling"] + capacitance["c_wire"]
    bench = sizes.kick_bench(c_net, capacitance["c_dac"], levels["vout"])
    time, level = kick_train(buffer, bench)
    model = kick_figures(time, level, levels["vout"], sizes)
    model["droop"] = -droop(levels["vout"], c_net, capacitance["c_dac"])

    sar = Sar()
    _, codes, bit_errors = ramp_codes(buffer, sar, c_net, levels["vout"])
    dnl, inl = linearity(codes, sar.units, 16)
    lsb = levels["vout"] / sar.units

    # error the buffer's input sees right after a kick, and the sweep's current there
    kick_error = transfer.balance - loop.beta * model["droop"]

    lines = [
        ("block_vout_v", levels["vout"]),
        ("block_bufin_v", levels["bufin"]),
        ("block_bias_ua", levels["bias"] * 1e6),
        ("block_aol_db", 20 * math.log10(loop.dc_gain)),
        ("block_gbw_mhz", loop.gbw_hz / 1e6),
        ("block_second_pole_mhz", loop.second_pole_hz / 1e6),
        ("block_margin_deg", figures["margin_deg"]),
        ("block_divider_fast_ratio", loop.beta_fast / loop.beta if loop.divider_tau > 0 else 1.0),
        ("block_divider_tau_ns", loop.divider_tau * 1e9),
        ("block_transfer_slope_us", transfer.slope * 1e6),
        ("block_kick_current_ua", transfer.at(kick_error) * 1e6),
        ("transistor_vout_v", transistor["level"]),
        ("transistor_droop_mv", transistor["droop"] * 1e3),
        ("transistor_settle_ns", transistor["settle"] * 1e9),
        ("transistor_error_80ns_mv", transistor["error_80ns"] * 1e3),
        ("transistor_error_500ns_mv", transistor["error_500ns"] * 1e3),
        ("transistor_error_950ns_mv", transistor["error_950ns"] * 1e3),
        ("model_droop_mv", model["droop"] * 1e3),
        ("model_settle_ns", model["settle"] * 1e9),
        ("model_error_80ns_mv", model["error_80ns"] * 1e3),
        ("model_error_500ns_mv", model["error_500ns"] * 1e3),
        ("model_error_950ns_mv", model["error_950ns"] * 1e3),
        ("settle_error_pct", difference_pct(model["settle"], transistor["settle"])),
        ("error_80ns_diff_pct", difference_pct(model["error_80ns"], transistor["error_80ns"])),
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


def difference_pct(model, transistor):
    """The model's distance from the transistors' figure, in percent of the latter."""
    if transistor == 0:
        raise BenchError("the transistors' figure is zero, so no difference can be given")
    return abs(model - transistor) / abs(transistor) * 100


def main():
    try:
        folder, header, netlist = environment()
        sizes = bench_sizes()
        logs = simulate(folder, header, netlist, sizes)
        lines = evaluate(folder, logs, sizes)
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("# block_*: block runs; transistor_*: the macro's kick run; model_*, settle_error_pct,")
    print("# error_80ns_diff_pct and inl_lsb: the Python model on the block runs' parameters")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
