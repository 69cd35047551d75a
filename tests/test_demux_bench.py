"""Demux testbench on the behavioural cells"""

from pathlib import Path

from standin import run_on_stand_ins

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "demux.sp"
HEADER = ".param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1\n"
DOUT_PINS = ("Xdemux d_even d_odd edge_even edge_odd ck_i_p ck_i_n ck_q_p ck_q_n rst_n\n"
             "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7\n")
EDGE_PINS = "+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_2g vdd_demux 0 demux"
ORDER = ("order_errors", "edge_order_errors", "words_checked", "latency_bits")


def run_bench(folder, patch=None):
    """The testbench with behavioural latches, dividers and clock buffers; its run and figures."""
    cells = "".join((ROOT / "behavioural" / f"{cell}.sp").read_text() for cell in ("latch", "divider", "clock_buffer"))
    block = (ROOT / "blocks" / "demux.sp").read_text()
    return run_on_stand_ins(BENCH, HEADER + cells + block, folder, patch, include=".include blocks/demux.sp\n")


def test_words_in_order(tmp_path):
    print("behavioural demux, bench as it stands: dout and edge in order at 16 bits of latency")
    run, figures = run_bench(tmp_path)
    print({name: figures.get(name) for name in ORDER})
    assert figures["order_errors"] == 0, run.stdout[-2000:]
    assert figures["edge_order_errors"] == 0, run.stdout[-2000:]
    assert figures["words_checked"] == 5
    assert figures["latency_bits"] == 16
    assert 0 < figures["setup_margin_min_ps"] < 125
    assert 0 < figures["hold_margin_min_ps"] < 125
    for pins in ("dout", "edge"):
        assert 0 < figures[f"{pins}_delay_min_ps"] <= figures[f"{pins}_delay_max_ps"] < 200


def test_swapped_outputs_are_counted(tmp_path):
    print("deliberate test bug: dout3 and dout4 swapped at the demux's pins")
    swapped = DOUT_PINS.replace("dout3 dout4", "dout4 dout3")
    run, figures = run_bench(tmp_path, patch=(DOUT_PINS, swapped))
    print({name: figures.get(name) for name in ORDER})
    assert figures["order_errors"] == 4, run.stdout[-2000:]


def test_swapped_edge_outputs_are_counted(tmp_path):
    print("deliberate test bug: edge2 and edge5 swapped at the demux's pins, dout left alone")
    swapped = EDGE_PINS.replace("edge2 edge3 edge4 edge5", "edge5 edge3 edge4 edge2")
    run, figures = run_bench(tmp_path, patch=(EDGE_PINS, swapped))
    print({name: figures.get(name) for name in ORDER})
    assert figures["order_errors"] == 0, run.stdout[-2000:]
    assert figures["edge_order_errors"] > 0, run.stdout[-2000:]


def test_data_and_edge_exchanged_are_counted(tmp_path):
    print("deliberate test bug: dout1 and edge1 exchanged, so each path carries a bit of the other")
    text = BENCH.read_text()
    assert DOUT_PINS in text and EDGE_PINS in text
    exchanged = (DOUT_PINS + EDGE_PINS, DOUT_PINS.replace("dout1", "edge1") + EDGE_PINS.replace("edge1", "dout1"))
    run, figures = run_bench(tmp_path, patch=exchanged)
    print({name: figures.get(name) for name in ORDER})
    assert figures["order_errors"] > 0 and figures["edge_order_errors"] > 0, run.stdout[-2000:]


def test_edge_stream_a_pair_late_is_counted(tmp_path):
    print("deliberate test bug: the even edge stream reaches the demux one clock period late")
    late = ("Redge_even source_edge_even pin_edge_even 50",
            "Redge_even source_edge_even pin_edge_even_early 50\n"
            "Tlate pin_edge_even_early 0 pin_edge_even 0 z0=50 td=125p")
    run, figures = run_bench(tmp_path, patch=late)
    print({name: figures.get(name) for name in ORDER})
    assert figures["order_errors"] == 0, run.stdout[-2000:]
    assert figures["edge_order_errors"] > 0, run.stdout[-2000:]


def test_stopped_clock_fails(tmp_path):
    print("deliberate test bug: ck_q_n never moves, so no word reaches dout")
    run, figures = run_bench(tmp_path, patch=("Vck_q_n source_q_n 0 pulse({vdd} 0 123.75p 15p 15p 47.5p 125p)",
                                              "Vck_q_n source_q_n 0 {vdd}"))
    assert figures.get("order_errors", 999) > 0, run.stdout[-2000:]
    assert figures.get("edge_order_errors", 999) > 0, run.stdout[-2000:]
