"""The tester's trim search against readings with known answers."""

import math

import pytest

from measure.command import BenchError
from measure.trim import (RESET_CODE, SearchError, bits, held_at, final_state, flop_state_nodes, main, nodesets,
                          opened_loop, reading_gain_db, search, subcircuits)


def linear(slope, at_reset, calls=None):
    def read(code):
        if calls is not None:
            calls.append(code)
        return at_reset + slope * (code - RESET_CODE)
    return read


def test_reset_code_gives_the_untrimmed_r_f_near_the_bottom():
    assert RESET_CODE == 3
    assert bits(RESET_CODE) == [1, 1, 0, 0]


def test_lands_on_the_code_nearest_target():
    calls = []
    # 0.05 dB a code, 0.2 dB low at the reset code: the answer is code 7
    chosen, history = search(linear(0.05, 14.1, calls), target=14.3, error=0.0, step=0.05)
    assert chosen == 7
    assert calls == [3, 7]
    assert history == {3: pytest.approx(14.1), 7: pytest.approx(14.3)}


def test_goes_down_as_well_as_up():
    chosen, _ = search(linear(0.05, 14.45, None), target=14.3, error=0.0, step=0.05)
    assert chosen == 0


def test_mean_reading_error_is_subtracted():
    # readings 0.3 dB low: with the error given, the target is reached at the reset code
    chosen, history = search(linear(0.05, 14.0, None), target=14.3, error=-0.3, step=0.05)
    assert chosen == 3
    assert list(history) == [3]


def test_second_step_takes_the_measured_slope():
    calls = []
    # the model's step is half the circuit's, so the first step overshoots to code 11 and the
    # secant brings the search back to code 7
    chosen, _ = search(linear(0.1, 13.9, calls), target=14.3, error=0.0, step=0.05)
    assert calls == [3, 11, 7]
    assert chosen == 7


def test_at_most_three_readings():
    calls = []
    # a reading that bends with the code, so that no secant lands exactly
    chosen, history = search(lambda code: calls.append(code) or 14.0 + 0.3 * math.sqrt(code),
                             target=15.0, error=0.0, step=0.1)
    assert calls == [3, 8, 10]
    assert chosen == min(history, key=lambda code: abs(history[code] - 15.0))
    assert chosen == 10


def test_stops_at_the_rail_when_the_target_is_out_of_reach():
    calls = []
    chosen, _ = search(linear(0.02, 12.5, calls), target=14.1, error=0.0, step=0.02)
    assert chosen == 15
    assert calls == [3, 15]


def test_falling_reading_keeps_the_model_step():
    calls = []
    readings = {3: 14.0, 9: 13.98, 15: 14.3}
    chosen, _ = search(lambda code: calls.append(code) or readings[code],
                       target=14.3, error=0.0, step=0.05)
    assert calls[:2] == [3, 9]
    # the secant falls with the code, so the next step uses 0.05 dB a code: 9 + 0.32 / 0.05
    assert calls[2] == 15
    assert chosen == 15


def test_step_that_does_not_rise_is_refused():
    with pytest.raises(SearchError):
        search(linear(0.05, 14.5, None), step=0.0)


def test_reading_gain_from_rises_in_both_orders():
    values = {"a_off_v": 1.0, "a_on_v": 1.001, "b_off_v": 0.9, "b_on_v": 0.9 + 0.0251189}
    assert reading_gain_db(values) == pytest.approx(14.0, abs=1e-4)
    swapped = {"a_off_v": 0.9, "a_on_v": 0.9 + 0.0251189, "b_off_v": 1.0, "b_on_v": 1.001}
    assert reading_gain_db(swapped) == pytest.approx(-14.0, abs=1e-4)


def test_reading_that_does_not_rise_fails():
    with pytest.raises(SearchError):
        reading_gain_db({"a_off_v": 1.0, "a_on_v": 0.999, "b_off_v": 0.9, "b_on_v": 1.0})


def test_bits_are_lsb_first():
    assert bits(8) == [0, 0, 0, 1]
    assert bits(5) == [1, 0, 1, 0]


CELLS = """
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1270_413# a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 a_1108_47# a_193_47# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
C0 a_1108_47# VGND 0.5f
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

CTRL = """.subckt lna_ctrl clk d rst_n t0 vdd vss
xt_0___DFFE_PN0P_ clk d rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xoutput1 q0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
.ends
"""


def test_subcircuit_nodes_leave_out_models_and_values():
    cells = subcircuits(CELLS)
    flop = cells["sky130_fd_sc_hd__dfrtp_1"]
    assert flop["ports"][0] == "clk"
    assert flop["nodes"] - set(flop["ports"]) == {"a_1270_413#", "a_1283_21#", "a_1108_47#", "a_193_47#"}


def test_flop_nodes_are_the_inner_nodes_of_flip_flops_only():
    names = flop_state_nodes(CTRL, CELLS)
    assert names == [f"xtop.xamp.xctrl.xt_0___dffe_pn0p_.{node}"
                     for node in ("a_1108_47#", "a_1270_413#", "a_1283_21#", "a_193_47#")]


def test_flop_without_its_subcircuit_fails():
    with pytest.raises(BenchError):
        flop_state_nodes(CTRL, CELLS.split(".subckt sky130_fd_sc_hd__buf_2")[0].replace("dfrtp_1", "dfrtp_2"))


def test_control_without_flops_fails():
    with pytest.raises(BenchError):
        flop_state_nodes(CTRL.replace("dfrtp_1", "buf_2").replace("xt_0", "xbuffer"), CELLS)


def test_nodesets_hold_the_written_state():
    lines = nodesets({"b": 0.0, "a": 1.8})
    assert lines == [".param reset_released=1", ".nodeset v(a)=1.8", ".nodeset v(b)=0"]


def test_final_state_takes_the_last_row_of_nodes(tmp_path):
    path = tmp_path / "state.dat"
    path.write_text(" time time x.a_27_47# x.m1#dbody vdd#branch out\n"
                    " 0 0 0 0.1 -0.01 0.2\n"
                    " 6e-08 6e-08 1.62 0.3 -0.02 0.75\n")
    assert final_state(path) == {"x.a_27_47#": 1.62, "out": 0.75}


@pytest.mark.parametrize("text", ["", " time out\n", " time out\n 0 0.1 0.2\n", " out time\n 0 0.1\n 1 nan\n",
                                  " time out\n 0 0.1\n 1 nan\n"])
def test_final_state_of_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "state.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        final_state(path)


def test_loop_nodesets_split_lna_tops_out_into_out_and_fb():
    lines = [".param reset_released=1", ".nodeset v(xtop.out)=0.71", ".nodeset v(xtop.xamp.gate)=0.7",
             ".nodeset v(rf_out)=0.45", ".nodeset v(xtop.other)=1"]
    assert opened_loop(lines) == [".param reset_released=1", ".nodeset v(out)=0.71", ".nodeset v(fb)=0.71",
                                  ".nodeset v(xtop.xamp.gate)=0.7", ".nodeset v(rf_out)=0.45"]


def test_unknown_task_is_refused(capsys):
    assert main(["calibrate"]) == 2
    assert main(["ends", "search"]) == 2
    assert "usage" in capsys.readouterr().err


HELD = """.subckt lna_ctrl t0 t1 t2 t3 vdd vss
x_05_ net7 vss vss vdd vdd net11 sky130_fd_sc_hd__inv_1
xt_0___DFFE_PN1P_ vss vss vdd vdd net5 open_t_0___DFFE_PN1P__LO sky130_fd_sc_hd__conb_1
xt_1___DFFE_PN1P_ vss vss vdd vdd net6 open_t_1___DFFE_PN1P__LO sky130_fd_sc_hd__conb_1
xt_2___DFFE_PN0P_ vss vss vdd vdd open_t_2___DFFE_PN0P__HI net7 sky130_fd_sc_hd__conb_1
xt_3___DFFE_PN0P_ vss vss vdd vdd open_t_3___DFFE_PN0P__HI net8 sky130_fd_sc_hd__conb_1
.ends
"""


def test_held_at_the_reset_code_is_the_held_netlist():
    assert held_at(RESET_CODE, HELD) == HELD


def test_held_at_moves_each_bit_to_its_tie_output():
    ties = [line.split()[5:7] for line in held_at(6, HELD).splitlines() if "conb_1" in line]
    assert ties == [["open_t_0___DFFE_PN1P__HI", "net5"], ["net6", "open_t_1___DFFE_PN1P__LO"],
                    ["net7", "open_t_2___DFFE_PN0P__LO"], ["open_t_3___DFFE_PN0P__HI", "net8"]]


def test_held_at_refuses_a_netlist_without_every_tie():
    with pytest.raises(BenchError):
        held_at(6, HELD.replace("xt_3___", "xu_3___"))

