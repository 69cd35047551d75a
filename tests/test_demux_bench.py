"""Demux testbench on the behavioural cells"""

from pathlib import Path

from standin import run_on_stand_ins

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "demux.sp"
HEADER = ".param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1\n"
DEMUX_PINS = "dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 clk_2g vdd_demux 0 demux"


def run_bench(folder, patch=None):
    """The testbench with behavioural latches, dividers and clock buffers; its run and figures."""
    cells = "".join((ROOT / "behavioural" / f"{cell}.sp").read_text() for cell in ("latch", "divider", "clock_buffer"))
    block = (ROOT / "blocks" / "demux.sp").read_text()
    return run_on_stand_ins(BENCH, HEADER + cells + block, folder, patch, include=".include blocks/demux.sp\n")


def test_words_in_order(tmp_path):
    print("behavioural demux, bench as it stands")
    run, figures = run_bench(tmp_path)
    print({name: figures.get(name) for name in ("order_errors", "words_checked", "latency_bits")})
    assert figures["order_errors"] == 0, run.stdout[-2000:]
    assert figures["words_checked"] == 7
    assert figures["latency_bits"] == 16
    assert 0 < figures["setup_margin_min_ps"] < 125
    assert 0 < figures["hold_margin_min_ps"] < 125


def test_swapped_outputs_are_counted(tmp_path):
    print("deliberate test bug: dout3 and dout4 swapped at the demux's pins")
    swapped = DEMUX_PINS.replace("dout3 dout4", "dout4 dout3")
    run, figures = run_bench(tmp_path, patch=(DEMUX_PINS, swapped))
    print({name: figures.get(name) for name in ("order_errors", "latency_bits")})
    assert figures["order_errors"] == 4, run.stdout[-2000:]


def test_stopped_clock_fails(tmp_path):
    print("deliberate test bug: ck_q_n never moves, so no word reaches dout")
    run, figures = run_bench(tmp_path, patch=("Vck_q_n source_q_n 0 pulse({vdd} 0 123.75p 15p 15p 47.5p 125p)",
                                              "Vck_q_n source_q_n 0 {vdd}"))
    assert figures.get("order_errors", 999) > 0, run.stdout[-2000:]
