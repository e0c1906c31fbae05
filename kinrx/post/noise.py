"""Noise figure estimate: .noise on the fixture, referred to the antenna through the conversion gain.

Two decks run side by side: the fixture's .noise, and the conversion deck for the gain, so the
transient solves the receiver alone.
"""

from ..rf import integrate, noise_figure_db
from ..spice import ROOT, bench_files, command, deck, run_decks
from ..wave import logged, read, report
from .conversion import channels

LOW, HIGH = 10e3, 500e3
SOURCE = 100.0


def main():
    folder, header, netlist = bench_files()
    places = {name: folder / name for name in ("fixture", "gain")}
    for place in places.values():
        place.mkdir(exist_ok=True)
    run_decks([
        (deck(ROOT / "bench/noise.sp", header, netlist, places["fixture"]), ["noise.txt"]),
        (deck(ROOT / "bench/conversion.sp", header, netlist, places["gain"]), ["tran.txt", "zt.txt"]),
    ])

    _, gains, _ = channels(places["gain"])
    frequency, traces = read(places["fixture"] / "noise.txt", ["onoise"])
    total = integrate(frequency, abs(traces["onoise"]) ** 2, LOW, HIGH)
    report("nf_db", noise_figure_db(total, gains["i"], SOURCE, HIGH - LOW))
    report("output_noise_uv", total ** 0.5 * 1e6)
    for name in ("r_term_ohm", "r_switch_ohm"):
        report(name, logged(places["fixture"] / "run.log", name))


if __name__ == "__main__":
    command("noise bench", main)
