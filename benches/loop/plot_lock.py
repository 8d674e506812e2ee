#!/usr/bin/env python3
"""Draw a lock transient from the logic's monitor log (benches/common/logic_cosim.v writes it):
band, FINE and the phase error against time, the LOCK instant marked.

usage: plot_lock.py LOG OUT.png TITLE
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402


def plot(rows, lock_t, out_png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = [r["t"] * 1e6 for r in rows]
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].step(t, [r["band"] for r in rows], where="post")
    ax[0].set_ylabel("BAND")
    ax[1].step(t, [r["fine"] for r in rows], where="post")
    ax[1].set_ylabel("FINE")
    ax[2].plot(t, [max(-2, min(2, r["phi"])) for r in rows], ".", ms=2)
    ax[2].set_ylabel("phase error (UI)")
    ax[2].set_xlabel("time from the start of the run (us)")
    for a in ax:
        a.grid(alpha=0.3)
        if lock_t is not None:
            a.axvline(lock_t * 1e6, color="r", lw=0.8)
    if lock_t is not None:
        title += f": LOCK at {lock_t * 1e6:.2f} us"
    ax[0].set_title(title, fontsize=10)
    fig.tight_layout()
    pathlib.Path(out_png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=80)


def main():
    log, out, title = sys.argv[1:4]
    rows = loop.read_monitor(pathlib.Path(log).parent, pathlib.Path(log).name)
    lock_t = next((r["t"] for r in rows if r["lock"]), None)
    plot(rows, lock_t, out, title)
    print(f"{out}: lock at {lock_t}")


if __name__ == "__main__":
    main()
