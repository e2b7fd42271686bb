import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "channel"))

import gen_channel  # noqa: E402

CHANNEL = ROOT / "spice" / "channel.sp"
CASES = ROOT / "tests" / "cases"

PULSE_WIDTH = 625e-12
PULSE_EDGE = 30e-12
PULSE_START = 100e-12
STOP_TIME = 6e-9

DECK = """channel ac and pulse check
.include {channel}
xchannel tx rx agg_a_tx agg_a_rx agg_b_tx agg_b_rx clk_tx clk_rx 0 channel

* victim and clock sources behind 50 ohm
vsource source 0 dc 0 ac 1 pulse(0 1 {start} {edge} {edge} {flat} 100n)
rsource source tx 50
rload rx 0 50
vclock clock_source 0 dc 0 ac 1
rclock clock_source clk_tx 50
rclock_load clk_rx 0 50

* quiet aggressors
ragg_a_tx agg_a_tx 0 50
ragg_a_rx agg_a_rx 0 50
ragg_b_tx agg_b_tx 0 50
ragg_b_rx agg_b_rx 0 50

.control
ac lin 3 800meg 2.4g
let victim = mag(v(rx))
let clock = mag(v(clk_rx))
wrdata ac.txt victim clock
tran 1p {stop}
wrdata tran.txt v(rx)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(DECK.format(
        channel=CHANNEL, start=PULSE_START, edge=PULSE_EDGE,
        flat=PULSE_WIDTH - PULSE_EDGE, stop=STOP_TIME))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    ac = np.loadtxt(folder / "ac.txt", ndmin=2)
    tran = np.loadtxt(folder / "tran.txt", ndmin=2)
    assert ac.shape == (3, 4) and tran.shape[0] > 100
    return ac, tran


def loss_db(magnitude):
    # the load sees half the source voltage through a matched, lossless path
    return -20 * math.log10(2 * magnitude)


def test_file_matches_generator():
    gen_channel.check_channel(CHANNEL)


def test_ac_loss(ngspice_run):
    ac, _ = ngspice_run
    assert ac[0, 0] == pytest.approx(800e6) and ac[1, 0] == pytest.approx(1.6e9)
    victim = [loss_db(m) for m in ac[:, 1]]
    clock = [loss_db(m) for m in ac[:, 3]]
    assert victim[0] == pytest.approx(6.0, abs=0.3)
    assert abs(clock[0] - victim[0]) < 0.3
    assert abs(clock[1] - victim[1]) < 0.3

    # netlist against the scikit-rf cascade at 1.6 GHz
    design = gen_channel.Design()
    s21 = gen_channel.victim_s21(design, gen_channel.solve_skin_coefficient(design), [1.6e9])
    assert victim[1] == pytest.approx(-20 * math.log10(abs(s21[0])), abs=0.1)


def pulse_on_grid(tran, design):
    time, reference = gen_channel.pulse_response(design, width=PULSE_WIDTH, edge=PULSE_EDGE,
                                                 start=PULSE_START)
    keep = time <= STOP_TIME
    measured = np.interp(time[keep], tran[:, 0], tran[:, 1])
    return reference[keep], measured


def pulse_agrees(reference, measured):
    peak_error, rms_error = gen_channel.compare_waveforms(reference, measured)
    return peak_error < 0.03 and rms_error < 0.02


def test_pulse_response_matches_fft(ngspice_run):
    _, tran = ngspice_run
    reference, measured = pulse_on_grid(tran, gen_channel.Design())
    peak_error, rms_error = gen_channel.compare_waveforms(reference, measured)
    print(f"pulse peak error {100 * peak_error:.2f} %, rms error {100 * rms_error:.2f} % of peak")
    assert pulse_agrees(reference, measured)

    # the same limits must reject twice the loss and an inverted response
    doubled, _ = pulse_on_grid(tran, gen_channel.Design(loss_scale=2.0))
    assert not pulse_agrees(doubled, measured)
    assert not pulse_agrees(-reference, measured)


def test_abcd_to_s_matches_scikit_rf():
    frequencies = np.array([0.0, 1e8, 8e8, 5e9])
    design = gen_channel.Design(sections=4)
    section = gen_channel.build_section(design, 0.2)
    abcd = gen_channel.cascade_abcd(design, section, frequencies, coupled=False)
    ours = gen_channel.abcd_to_s(abcd)
    theirs = skrf.network.a2s(abcd[1:], 50.0)
    np.testing.assert_allclose(ours[1:], theirs, rtol=1e-9, atol=1e-12)
    assert ours[0, 1, 0].real == pytest.approx(100 / (100 + 4 * section.resistance))


def test_missing_file_fails(tmp_path):
    with pytest.raises(gen_channel.ChannelFileError, match="not found"):
        gen_channel.read_channel(tmp_path / "channel.sp")


def test_garbled_value_fails():
    with pytest.raises(gen_channel.ChannelFileError, match="not a number"):
        gen_channel.read_channel(CASES / "channel_garbled.sp")


def test_truncated_file_fails(tmp_path):
    text = CHANNEL.read_text()
    truncated = tmp_path / "channel.sp"
    truncated.write_text(text[: len(text) // 2].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(gen_channel.ChannelFileError, match=r"\.ends missing"):
        gen_channel.read_channel(truncated)


def test_wrong_ports_fail(tmp_path):
    swapped = tmp_path / "channel.sp"
    swapped.write_text(CHANNEL.read_text().replace("tx rx agg_a_tx", "rx tx agg_a_tx", 1))
    with pytest.raises(gen_channel.ChannelFileError, match="expected '.subckt"):
        gen_channel.read_channel(swapped)


def test_hand_edit_fails(tmp_path):
    edited = tmp_path / "channel.sp"
    edited.write_text(CHANNEL.read_text().replace("c_pad_rx rx vss 200f", "c_pad_rx rx vss 300f"))
    gen_channel.read_channel(edited)
    with pytest.raises(gen_channel.ChannelFileError, match="differs"):
        gen_channel.check_channel(edited)


def test_check_option_reports_missing_file(tmp_path, capsys):
    assert gen_channel.main(["--check", str(tmp_path / "none.sp")]) == 1
    assert "not found" in capsys.readouterr().err


def test_compare_rejects_bad_waveforms():
    with pytest.raises(ValueError):
        gen_channel.compare_waveforms([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        gen_channel.compare_waveforms([1.0, math.nan], [1.0, 2.0])
    with pytest.raises(ValueError):
        gen_channel.compare_waveforms([0.0, 0.0], [1.0, 2.0])


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed for the channel tests"


def victim_loss_db(design):
    coefficient = gen_channel.solve_skin_coefficient(design)
    return -20 * math.log10(abs(gen_channel.victim_s21(design, coefficient, [800e6])[0]))


@pytest.mark.parametrize("loss_db", [6.6, 7.2])
def test_loss_scale_for_a_lossier_channel(loss_db):
    design = gen_channel.Design()
    scale = gen_channel.scale_for_loss(design, loss_db)
    assert scale > 1.05
    assert victim_loss_db(gen_channel.dataclasses.replace(design, loss_scale=scale)) == pytest.approx(loss_db, abs=0.01)


def test_loss_scale_of_the_specified_channel_is_one():
    assert gen_channel.scale_for_loss(gen_channel.Design(), 6.0) == pytest.approx(1.0, abs=0.002)


def test_loss_beyond_the_scale_range_fails(capsys):
    assert gen_channel.main(["--loss-db", "30"]) == 1
    assert "no loss scale" in capsys.readouterr().err
