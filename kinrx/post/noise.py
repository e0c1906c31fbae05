"""Noise figure estimate: .noise on the fixture, referred to the antenna through the conversion gain.

Two decks run side by side: the fixture's .noise, and the conversion deck for the gain, so the
transient solves the receiver alone.
"""

from ..rf import integrate, noise_figure_db
from ..spice import ROOT, bench_files, command, deck, header_rate, run_decks
from ..wave import logged, read, report
from .conversion import channels

LOW = 10e3
HIGH = {0: 500e3, 1: 1e6}  # channel edge by rate, 1 and 2 Mbps
SOURCE = 100.0


def band_edge(rate_text=None):
    """Upper edge of the integration band for the rate that the corner's header sets."""
    return HIGH[header_rate(rate_text)]


def main():
    folder, header, netlist = bench_files()
    high = band_edge()
    places = {name: folder / name for name in ("fixture", "gain")}
    for place in places.values():
        place.mkdir(exist_ok=True)
    run_decks([
        (deck(ROOT / "bench/noise.sp", header, netlist, places["fixture"]), ["noise.txt"]),
        (deck(ROOT / "bench/conversion.sp", header, netlist, places["gain"]), ["tran.txt", "zt.txt"]),
    ])

    _, gains, _ = channels(places["gain"])
    frequency, traces = read(places["fixture"] / "noise.txt", ["onoise"])
    total = integrate(frequency, abs(traces["onoise"]) ** 2, LOW, high)
    report("nf_db", noise_figure_db(total, gains["i"], SOURCE, high - LOW))
    report("output_noise_uv", total ** 0.5 * 1e6)
    for name in ("r_term_ohm", "r_switch_ohm"):
        report(name, logged(places["fixture"] / "run.log", name))


if __name__ == "__main__":
    command("noise bench", main)
