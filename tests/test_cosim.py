"""Logic, divider and TDC through d_cosim"""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from mesaclk import cosim, divider, spice, wave

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench/cosim_write.sp"
HOST = ROOT / "tests/cases/cosim_write_host.txt"
VDD = 0.7
REF_PERIOD = 4e-9
RING_PERIOD = 250e-12
REF_DELAY = 2e-9
RELEASE = 9e-9
EDGE = 20e-12

# CTRL words: enable, cal_en and track_en with band_force, and with trim_force too
CTRL_BAND_FORCE = 0x2D
CTRL_BOTH_FORCED = 0x3D

# Thresholds near vdd take every rising edge at the end of its ramp, the same for all inputs.
LATE_THRESHOLD = 0.999 * VDD

BAND_BITS = [f"v(band{bit})" for bit in range(3, -1, -1)]
CODE_BITS = [f"v(code{bit})" for bit in range(4, -1, -1)]


def say(text):
    print(f"test_cosim: {text}", flush=True)


def number(value):
    return f"{value:.12g}" if isinstance(value, float) else str(value)


def run_deck(folder, params, host=None, model=None, place=True):
    """(events, waveforms, log) of one run of the write deck in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    if place:
        cosim.place(folder, ROOT)
    if host is None:
        shutil.copyfile(HOST, folder / "host.txt")
    else:
        cosim.write_host(folder, host)
    cosim.write_model(folder, model)
    text = divider.set_params(DECK.read_text(), {name: number(value) for name, value in params.items()})
    log = spice.run(text, folder, "cosim_write", timeout=600)
    events = cosim.parse(log)
    cycles = params.get("tstop", 150e-9) / REF_PERIOD
    say(f"{folder.name}: {spice.last_cpu():.2f} s of CPU, {1e3 * spice.last_cpu() / cycles:.1f} ms a reference cycle")
    return events, spice.read_wrdata(folder / "cosim_write.txt"), log


def rising_ref(index):
    """Time of the index-th rising ref edge after rst_n rises, at the middle of its ramp."""
    first = REF_DELAY + EDGE / 2
    after = RELEASE + EDGE / 2
    return first + (np.ceil((after - first) / REF_PERIOD) + index - 1) * REF_PERIOD


@pytest.fixture(scope="module")
def built():
    return cosim.library(ROOT)


# names and parser

def test_state_names_follow_the_sequencer():
    text = (ROOT / "rtl/seq.sv").read_text()
    enum = re.search(r"typedef enum logic \[3:0\] \{(.*?)\}\s*state_t;", text, re.DOTALL)
    assert enum, "rtl/seq.sv holds no state_t"
    names = tuple(name.strip() for name in enum.group(1).split(","))
    assert names == cosim.STATES
    table = re.findall(r"4'd(\d+): return \"(\w+)\";", (ROOT / "model/mesaclk_model.v").read_text())
    assert [(int(code), name) for code, name in table] == list(enumerate(cosim.STATES))


SAMPLE = """Circuit: cosim
mesaclk_model: t=0.0000e-12 model stage 1.566000e-11
mesaclk_model: t=0.0000e-12 host 3
mesaclk_model: t=18013.4990e-12 state BIAS
 Reference value :  7.27275e-08mesaclk_model: t=98013.5000e-12 state RELEASE
mesaclk_model: t=46013.4990e-12 write 2 10
mesaclk_model: t=58013.4990e-12 band 10
mesaclk_model: t=66013.5000e-12 trim 11 1
mesaclk_model: t=754013.4990e-12 locked 1
mesaclk_model: t=1676001.4990e-12 tdc 265 -633
mesaclk_model: t=1766013.4990e-12 cal_step 2
mesaclk_model: t=1770013.4990e-12 cal_done
mesaclk_model: t=1770013.4990e-12 cal_fail
mesaclk_model: t=1770013.4990e-12 lol
"""


def test_parser_reads_every_event():
    events = cosim.parse(SAMPLE)
    assert [event for _, event, _ in events] == ["model", "host", "state", "state", "write", "band", "trim",
                                                   "locked", "tdc", "cal_step", "cal_done", "cal_fail", "lol"]
    assert events[0] == (0.0, "model", ("stage", 1.566e-11))
    assert events[3] == (pytest.approx(98.0135e-9), "state", "RELEASE")
    assert cosim.select(events, "trim") == [(pytest.approx(66.0135e-9), (11, 1))]
    assert cosim.select(events, "tdc")[0][1] == (265, -633)
    assert cosim.select(events, "cal_done")[0][1] is None


@pytest.mark.parametrize("line", [
    "mesaclk_model: t=1e-9 bogus 3",
    "mesaclk_model: t=1e-9 state SLEEP",
    "mesaclk_model: t=1e-9 trim 11",
    "mesaclk_model: t=1e-9 locked 2",
    "mesaclk_model: t=1e-9 cal_done 1",
    "mesaclk_model: t=x band 3",
    "mesaclk_model: band 3",
    "[0] %Fatal: mesaclk_model.v:139: Assertion failed",
    "Cannot open shared library ./mesaclk_model.so: undefined symbol",
    "Instance: alogic   Message: d_cosim failed to load simulation binary ./mesaclk_model.so.",
])
def test_parser_refuses(line):
    with pytest.raises(cosim.CosimError):
        cosim.parse(SAMPLE + line + "\n")


def test_parser_refuses_a_silent_log():
    with pytest.raises(cosim.CosimError):
        cosim.parse("Circuit: cosim\nngspice-45 done\n")


# writers

def test_writers(tmp_path):
    path = cosim.write_host(tmp_path, [(3, 0, 61), (12, 2, 10), (14, 3, 0xFFFF)])
    assert path.read_text() == "3 0 61\n12 2 10\n14 3 65535\n"
    text = cosim.write_model(tmp_path, {"stage": 14e-12, "seed": 9}).read_text()
    assert "stage 1.4e-11\n" in text and "seed 9\n" in text and "td 1.1e-10\n" in text


@pytest.mark.parametrize("writes", [[(2, 0, 1)], [(5, 0, 1), (5, 1, 2)], [(6, 0, 1), (5, 1, 2)], [(5, 8, 1)],
                                    [(5, 0, 65536)], [(5, 0, -1)], [(5, 0)], [(5.0, 0, 1)]])
def test_host_writer_refuses(tmp_path, writes):
    with pytest.raises(cosim.CosimError):
        cosim.write_host(tmp_path, writes)


@pytest.mark.parametrize("values", [{"stag": 1e-11}, {"stage": 0.0}, {"td": -1e-12}, {"jitter": float("nan")},
                                    {"seed": 1.5}, {"divider": 0.5e-12}, {"stage": "15p"}])
def test_model_writer_refuses(tmp_path, values):
    with pytest.raises(cosim.CosimError):
        cosim.write_model(tmp_path, values)


# plant formulas

def test_tdc_counts_known_answer():
    assert cosim.tdc_counts(30e-12, 15.66e-12, 110e-12) == (572, 326)
    assert cosim.tdc_counts(-30e-12, 15.66e-12, 110e-12) == (326, 572)
    assert cosim.tdc_counts(0.0, 10e-12, 110e-12, windows=1) == (11, 11)
    with pytest.raises(cosim.CosimError):
        cosim.tdc_counts(120e-12, 15.66e-12, 110e-12)


def test_swallow_cycles():
    assert sum(cosim.swallow_cycles(0)) == 12 and sum(cosim.swallow_cycles(6)) == 18
    assert cosim.swallow_cycles(3) == [3, 3, 3, 2, 2, 2]
    assert cosim.swallow_cycles(7) == cosim.swallow_cycles(6)


def test_settled_from():
    time = np.arange(5.0)
    assert cosim.settled_from(time, [0, 3, 0, 3, 3], 3) == 3.0
    with pytest.raises(cosim.CosimError):
        cosim.settled_from(time, [3, 3, 3, 3, 0], 3)


# build

def test_missing_library_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing"):
        cosim.library(tmp_path)


def test_build_failure_fails(tmp_path):
    for folder in ("model", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tb").mkdir()
    shutil.copyfile(ROOT / "tb/logic_tdc.sv", tmp_path / "tb/logic_tdc.sv")
    shutil.copyfile(ROOT / "Makefile", tmp_path / "Makefile")
    broken = tmp_path / "model/divider.sv"
    broken.write_text(broken.read_text().replace("int  index = 0;", "int  index = 0"))
    say("building a copy with a syntax error")
    with pytest.raises(cosim.CosimError, match="make cosim failed"):
        cosim.build(tmp_path)
    assert not (tmp_path / cosim.LIBRARY).exists()


def test_missing_library_in_the_run_folder_fails(built, tmp_path):
    with pytest.raises(cosim.CosimError):
        run_deck(tmp_path / "unplaced", {"tstop": 20e-9}, place=False)


def test_malformed_host_file_is_fatal(built, tmp_path):
    folder = tmp_path / "malformed"
    folder.mkdir()
    cosim.place(folder, ROOT)
    cosim.write_model(folder)
    (folder / "host.txt").write_text("10 0 61\n12 2\n")
    text = divider.set_params(DECK.read_text(), {"tstop": "20n"})
    with pytest.raises(spice.SimError, match="exit 1"):
        spice.run(text, folder, "cosim_write", timeout=120)
    with pytest.raises(cosim.CosimError, match="line 2"):
        cosim.parse((folder / "cosim_write.log").read_text())


# register writes

def test_register_writes_reach_the_core(built, tmp_path):
    events, data, _ = run_deck(tmp_path / "write", {"tstop": 150e-9})
    writes = cosim.select(events, "write")
    assert [value for _, value in writes] == [(0, 61), (2, 10), (3, 43)]

    # each write taken on its own cycle
    for (time, _), cycle in zip(writes, (10, 12, 14)):
        assert time == pytest.approx(rising_ref(cycle), abs=10e-12)

    # band and trim at the bridges one cycle after their writes
    time = data["time"]
    band_at = cosim.settled_from(time, cosim.code(data, BAND_BITS, VDD), 0b1010)
    code_at = cosim.settled_from(time, cosim.code(data, CODE_BITS, VDD), 11)
    sign_at = cosim.settled_from(time, cosim.code(data, ["v(tsign)"], VDD), 1)
    for name, reached, written in (("band", band_at, writes[1][0]), ("trim code", code_at, writes[2][0]),
                                   ("trim sign", sign_at, writes[2][0])):
        delay = (reached - written) / REF_PERIOD
        say(f"{name} reached {delay:.3f} reference cycles after its write")
        assert 0.5 < delay < 2.0, f"{name} reached {delay:.3f} cycles after its write"
    assert cosim.select(events, "band")[-1][1] == 10
    assert cosim.select(events, "trim")[-1][1] == (11, 1)


# divider

@pytest.mark.parametrize("nsel, delay", [(0, 75e-12), (6, 90e-12)])
def test_divider_ratio(built, tmp_path, nsel, delay):
    ratio = 12 + nsel
    events, data, _ = run_deck(tmp_path / f"nsel{nsel}", {"tstop": 200e-9, "threshold": LATE_THRESHOLD},
                               host=[(5, 0, CTRL_BAND_FORCE), (6, 1, nsel)], model={"divider": delay})
    assert cosim.select(events, "write")[-1][1] == (1, nsel)
    time = data["time"]
    fb_rise = wave.crossings(time, data["v(fb)"], VDD / 2, +1)
    fb_fall = wave.crossings(time, data["v(fb)"], VDD / 2, -1)
    assert fb_rise.size > 8, f"{fb_rise.size} fb edges"

    # period and the swallow counter's y0 duty
    periods = np.diff(fb_rise) / RING_PERIOD
    assert np.allclose(periods, ratio, atol=1e-3), periods
    high = (fb_fall[np.searchsorted(fb_fall, fb_rise[:-1])] - fb_rise[:-1]) / RING_PERIOD
    assert np.allclose(high, sum(cosim.swallow_cycles(nsel)[2:5]), atol=1e-3), high

    # delay from the end of a ring ramp, through the input bridge and half the output ramp
    ring_end = np.arange(0.0, time[-1], RING_PERIOD) + EDGE
    lag = fb_rise - ring_end[np.searchsorted(ring_end, fb_rise) - 1]
    expected = 1e-12 + delay + 5e-12
    say(f"N = {ratio}: {periods.size} periods, fb {lag.mean() * 1e12:.2f} ps after the ring edge")
    assert np.allclose(lag, expected, atol=0.5e-12), lag * 1e12


# TDC

@pytest.mark.parametrize("offset, stage", [(30e-12, 15.66e-12), (-45e-12, 14.0e-12)])
def test_tdc_counts_match_the_plant(built, tmp_path, offset, stage):
    model = {"stage": stage, "td": 110e-12}
    after = 150e-9
    start = cosim.ring_start(offset, REF_DELAY, after, 4, RING_PERIOD, REF_PERIOD, cosim.MODEL_DEFAULTS["divider"])
    events, _, _ = run_deck(tmp_path / f"tdc{offset * 1e12:+.0f}",
                            {"tstop": 1.72e-6, "threshold": LATE_THRESHOLD, "ringstart": start},
                            host=[(5, 0, CTRL_BAND_FORCE)], model=model)

    # the divider must be released before the ring starts
    acquire = [time for time, value in cosim.select(events, "state") if value == "ACQUIRE"]
    assert acquire and acquire[0] + 2 * REF_PERIOD < start

    counts = cosim.select(events, "tdc")
    assert counts, "no TDC measurement finished"
    expected = cosim.tdc_counts(offset, stage, model["td"])
    say(f"offset {offset * 1e12:+.0f} ps, stage {stage * 1e12:.2f} ps: TDCN and TDCS {counts[0][1]}, "
        f"plant {expected}")
    assert counts[0][1] == expected
