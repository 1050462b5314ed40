"""Known answers for the d_cosim harness's readers: eprint files, edges, phase errors, log checks."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import cosim  # noqa: E402

EPRINT = """
**** Results Data ****

Time or Step
d_b0
d_b3


0.000000000e+00    0s    0s
1.000000000e-06    1s    0s
2.000000000e-06    1s    1s
3.000000000e-06    0s    1s



**** Messages ****
"""


def write(tmp_path, text, name="events.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_events_known_answer(tmp_path):
    events = cosim.read_events(write(tmp_path, EPRINT))
    times, values = events["d_b0"]
    assert list(values) == [0, 1, 0]
    assert times[1] == pytest.approx(1e-6) and times[2] == pytest.approx(3e-6)
    assert cosim.rise_times(events, "d_b3") == [pytest.approx(2e-6)]
    assert cosim.value_at(events, "d_b0", 1.5e-6) == 1
    assert cosim.value_at(events, "d_b0", 3.5e-6) == 0


def test_band_bit_order(tmp_path):
    text = EPRINT.replace("d_b3\n", "d_b1\nd_b2\nd_b3\n")
    text = text.replace("1.000000000e-06    1s    0s", "1.000000000e-06    1s    0s    0s    0s")
    text = text.replace("0.000000000e+00    0s    0s", "0.000000000e+00    0s    0s    0s    0s")
    text = text.replace("2.000000000e-06    1s    1s", "2.000000000e-06    1s    0s    0s    1s")
    text = text.replace("3.000000000e-06    0s    1s", "3.000000000e-06    0s    0s    0s    1s")
    events = cosim.read_events(write(tmp_path, text))
    assert cosim.band_at(events, 1.5e-6) == 1
    assert cosim.band_at(events, 2.5e-6) == 9
    assert cosim.band_at(events, 3.5e-6) == 8


def test_events_garbled_or_missing(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_events(str(tmp_path / "none.txt"))
    with pytest.raises(cosim.CosimError):
        cosim.read_events(write(tmp_path, EPRINT.replace("1.000000000e-06    1s    0s", "1.0e-06    1s")))
    with pytest.raises(cosim.CosimError):
        cosim.read_events(write(tmp_path, EPRINT.replace("2.000000000e-06    1s    1s", "2.0e-06    1s    Zs")))
    with pytest.raises(cosim.CosimError):
        cosim.read_events(write(tmp_path, "nothing here\n"))


def test_phase_errors_sign_and_size():
    period = 6.4e-9
    ref = np.arange(200) * period
    tr, err = cosim.phase_errors(ref, ref + 30e-12)
    assert np.allclose(err, 30e-12)
    tr, err = cosim.phase_errors(ref, ref - 45e-12)
    assert np.allclose(err, -45e-12)
    assert len(tr) == 200


def test_phase_errors_too_few_edges():
    with pytest.raises(cosim.CosimError):
        cosim.phase_errors([0.0, 1e-9], [0.0, 1e-9, 2e-9])


def test_log_problems():
    same = "Instance: a_harness   Message: XSPICE time is behind vtime:\nXSPICE 3.975682e-05\nCosim  3.975682e-05\n"
    assert cosim.log_problems(same) == []
    behind = "Instance: a_harness   Message: XSPICE time is behind vtime:\nXSPICE 3.9e-05\nCosim  3.975682e-05\n"
    assert len(cosim.log_problems(behind)) == 1
    assert cosim.log_problems("Error: no such vector v(x)\n")
    assert cosim.log_problems("tran simulation(s) aborted\n")
    assert cosim.log_problems("WARNING: output scheduled with impossible delay (-1e-12) at 1/2.\n")
    assert cosim.log_problems("Instance: a   Message: XSPICE time is behind vtime:\nXSPICE x\n")


def test_instance_names_every_bit():
    text = cosim.instance("/tmp/harness.so", "manual", 6, vdd=1.8)
    assert "a_d_arg1 d_arg1 cs_pullup" in text and "a_d_arg2 d_arg2 cs_pullup" in text
    assert "a_d_arg0 d_arg0 cs_pulldown" in text and "a_d_arg3 d_arg3 cs_pulldown" in text
    assert "a_d_prog1 d_prog1 cs_pullup" in text and "a_d_prog0 d_prog0 cs_pulldown" in text
    harness = next(line for line in text.splitlines() if line.startswith("a_harness"))
    ins, outs = harness.split("] [")
    assert len(ins.split()) - 1 == 11 and len(outs.split()) - 1 == 22
    with pytest.raises(cosim.CosimError):
        cosim.instance("/tmp/harness.so", "nosuch", 0)
    with pytest.raises(cosim.CosimError):
        cosim.instance("/tmp/harness.so", "manual", 16)


def test_instance_output_nodes():
    text = cosim.instance("/tmp/harness.so", "manual", 6, nodes={"hold": "xpll.hold"})
    bridge = next(line for line in text.splitlines() if line.startswith("a_outbridge"))
    digital, analog = bridge.split("] [")
    assert digital.split()[2] == "d_hold" and analog.split()[1] == "xpll.hold"
    assert len(analog.split()) - 1 == 10
    text = cosim.instance("/tmp/harness.so", "cold", status_nodes=True)
    bridge = next(line for line in text.splitlines() if line.startswith("a_outbridge"))
    assert " locked " in bridge and len(bridge.split("] [")[1].split()) - 1 == 22
    with pytest.raises(cosim.CosimError):
        cosim.instance("/tmp/harness.so", "manual", 6, nodes={"locked": "x"})


def test_frequency_offset_sign_and_size():
    ref = np.arange(40000) * 6.4e-9
    fb = np.arange(40000) * (32 / (5e9 - 2e6))
    t_end = 250e-6
    assert cosim.frequency_offset(ref, fb, t_end) == pytest.approx(-2e6, rel=1e-3)
    fast = np.arange(40000) * (32 / (5e9 + 8e6))
    assert cosim.frequency_offset(ref, fast, t_end) == pytest.approx(8e6, rel=1e-3)
    with pytest.raises(cosim.CosimError):
        cosim.frequency_offset(ref, fb[:10], t_end)


def test_reference_step_runs_on_in_phase():
    text = cosim.reference(1.8, step_ppm=50000, step_us=1.0)
    before = next(line for line in text.splitlines() if line.startswith("Vref_before")).split()
    after = next(line for line in text.splitlines() if line.startswith("Vref_after")).split()
    period, new_period = 6.4e-9, 6.4e-9 / 1.05
    cycles = int(before[-1].rstrip(")"))
    assert cycles == 156
    assert float(after[5]) == pytest.approx((cycles - 1) * period + new_period, rel=1e-9)
    assert float(after[-1].rstrip(")")) == pytest.approx(new_period, rel=1e-6)
    assert "Vref_after" not in cosim.reference(1.8)


def test_run_end_read_from_the_log():
    assert cosim.run_end("Circuit: x\nrun_end = 0.000119394\nngspice-45 done\n") == pytest.approx(119.394e-6)
    assert cosim.run_end("run_end = 6.52339E-06\n") == pytest.approx(6.52339e-6)
    with pytest.raises(cosim.CosimError):
        cosim.run_end("ngspice-45 done\n")
    with pytest.raises(cosim.CosimError):
        cosim.run_end("run_end = 1e-6\nrun_end = 2e-6\n")
    with pytest.raises(cosim.CosimError):
        cosim.run_end("run_end = nan-ish\n")


def test_deck_stops_on_a_status_bit():
    body = cosim.deck("* model", "/tmp/harness.so", "cold", 0, 245, stop_on="locked", tail_us=5.0)
    lines = body.splitlines()
    assert "save vctrl locked" in lines and "stop when v(locked) > 0.9" in lines
    assert lines.index("stop when v(locked) > 0.9") < lines.index("tran 10p 245u 0 3200p") < lines.index("  resume")
    assert "  let stop_end = run_end + 5.0u" in lines and "if run_end < 244.755u" in lines
    bridge = next(line for line in lines if line.startswith("a_outbridge"))
    assert " locked " in bridge.split("] [")[1]
    assert lines.index('echo "run_end = $&run_end"') < next(k for k, line in enumerate(lines) if line.startswith("eprint"))


def test_deck_without_a_stop_runs_to_the_end():
    body = cosim.deck("* model", "/tmp/harness.so", "manual", 6, 125)
    assert "stop when" not in body and "resume" not in body
    assert 'echo "run_end = $&run_end"' in body
    bridge = next(line for line in body.splitlines() if line.startswith("a_outbridge"))
    assert " locked " not in bridge
    with pytest.raises(cosim.CosimError):
        cosim.deck("* model", "/tmp/harness.so", "cold", 0, 245, stop_on="hold")


def test_deck_with_digital_clocks():
    # the model drives the harness's clk and fb4 inputs directly: only the reset is bridged
    body = cosim.deck("* model", "/tmp/harness.so", "cold", 0, 245, digital_clocks=True)
    lines = body.splitlines()
    model = next(line for line in lines if line.startswith("Xmodel")).split()
    assert model[cosim.MODEL_PORTS.index("fb4") + 1] == "d_fb4" and model[cosim.MODEL_PORTS.index("clk") + 1] == "d_clk"
    assert "a_inbridge [cs_rst_n] [d_rst_n] cs_adc" in lines
    analog = cosim.deck("* model", "/tmp/harness.so", "cold", 0, 245).splitlines()
    assert "a_inbridge [clk fb4 cs_rst_n] [d_clk d_fb4 d_rst_n] cs_adc" in analog
    assert next(line for line in analog if line.startswith("Xmodel")).split()[1:-1] == cosim.MODEL_PORTS


def test_build_key_follows_every_source_and_define(tmp_path):
    a, b = tmp_path / "a.sv", tmp_path / "b.sv"
    a.write_text("module a; endmodule\n")
    b.write_text("module b; endmodule\n")
    key = cosim.build_key([str(a), str(b)])
    assert key == cosim.build_key([str(a), str(b)])
    assert key != cosim.build_key([str(a), str(b)], defines=["BUS_MASTER=other"])
    b.write_text("module b; wire x; endmodule\n")
    assert cosim.build_key([str(a), str(b)]) != key
    with pytest.raises(OSError):
        cosim.build_key([str(a), str(tmp_path / "missing.sv")])


def test_handover_lies_a_quarter_cycle_before_a_cycle_start():
    period = 1 / cosim.FREF
    for t in (120e-6, 120e-6 + 0.3 * period, 5e-9):
        at = cosim.handover(t)
        assert at >= t
        assert at - t < period + 1e-15
        assert ((at + 0.25 * period) / period) == pytest.approx(round((at + 0.25 * period) / period), abs=1e-9)


def test_smooth_reference_hands_over_to_the_pulse():
    at = cosim.handover(105e-6)
    lines = "\n".join(cosim.smooth_reference(1.8, 105e-6))
    assert f"pulse(0 1.8 {at + 0.25 / cosim.FREF:.12g} 5e-11 5e-11" in lines
    assert f"pwl(0 0 {at:.12g} 0 {at + 10e-12:.12g} 1)" in lines
    body = cosim.deck("* model", "harness.so", "cold", 0, 200, smooth_until_us=105.0)
    assert "Vref_main ref_main 0 pulse" not in body and "Bref_smooth" in body
    assert "tran 10p 200u 0 2000p" in body
    assert "tran 10p 200u 0 3200p" in cosim.deck("* model", "harness.so", "cold", 0, 200)
    with pytest.raises(cosim.CosimError):
        cosim.deck("* model", "harness.so", "manual_research", 6, 400, step_ppm=2000, step_us=115,
                   smooth_until_us=105.0)


def test_check_handover_needs_hold_high_until_then():
    def events(times, values):
        return {"d_hold": (np.array(times), np.array(values))}

    cosim.check_handover(events([0, 40e-12, 125.6e-6], [0, 1, 0]), 120e-6)
    with pytest.raises(cosim.CosimError):
        cosim.check_handover(events([0, 40e-12, 100e-6], [0, 1, 0]), 120e-6)
    with pytest.raises(cosim.CosimError):
        cosim.check_handover(events([0, 40e-12, 1e-6, 1.1e-6], [0, 1, 0, 1]), 120e-6)
    with pytest.raises(cosim.CosimError):
        cosim.check_handover(events([0], [0]), 120e-6)


def fake_harness(folder, key):
    folder.mkdir()
    (folder / "harness.so").write_bytes(b"")
    if key is not None:
        (folder / "key").write_text(key + "\n")
    return folder


def test_harness_lookup_needs_the_built_library(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing; run make harness"):
        cosim.harness(folder=str(tmp_path / "none"))
    with pytest.raises(cosim.CosimError, match="missing; run make harness"):
        cosim.harness(folder=str(fake_harness(tmp_path / "unkeyed", None)))


def test_harness_lookup_refuses_another_key(tmp_path):
    folder = fake_harness(tmp_path / "old", "0" * 20)
    with pytest.raises(cosim.CosimError, match="older than its sources; run make harness"):
        cosim.harness(folder=str(folder))


def test_harness_lookup_returns_a_current_library(tmp_path):
    sources, defines, _ = cosim.harness_sources("pll_ctrl")
    folder = fake_harness(tmp_path / "current", cosim.build_key(sources, defines))
    assert cosim.harness(folder=str(folder)) == str(folder / "harness.so")
    with pytest.raises(cosim.CosimError, match="no harness named"):
        cosim.harness("nosuch", folder=str(folder))
