#!/usr/bin/env python3
"""Datasheet plots from the plot decks in benches/blocks (schematic)."""

import datetime
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "blocks"
IMAGES = ROOT / "doc" / "img"
RECORDS = ROOT / "doc" / "records"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def run(deck, corners):
    result = subprocess.run(["tclsh", "flow/blocksim.tcl", deck, *corners], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: {deck} failed:\n{result.stdout}{result.stderr}")


def finish(figure, axes, path, title, xlabel, ylabel, legend_size=8):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def startup():
    run("benches/blocks/plot_startup.sp", CORNERS)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(BUILD / "plot_startup" / corner / "startup.txt")
        axes.plot(data[:, 0] * 1e6, data[:, 3], label=corner)
    finish(figure, axes, IMAGES / "startup.png", "Start-up from a 10 us supply ramp (schematic)", "time (us)", "iout0 (uA)")


def temperature():
    corners = ["tt", "ss_cold", "ff_cold"]
    labels = {"tt": "tt, 1.20 V", "ss_cold": "ss, 1.08 V, wcs", "ff_cold": "ff, 1.32 V, bcs"}
    run("benches/blocks/plot_temp.sp", corners)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in corners:
        data = np.loadtxt(BUILD / "plot_temp" / corner / "temp.txt", skiprows=1)
        if data.ndim != 2 or data.shape[1] != 3:
            sys.exit(f"plots: garbled temperature sweep at {corner}")
        upper.plot(data[:, 0], data[:, 1], marker="o", label=labels[corner])
        lower.plot(data[:, 0], data[:, 2], marker="o", label=labels[corner])
    # the five sign-off corners lie on these sweeps
    points = {"tt": ("tt", 27), "ss_cold": ("ss_cold", -40), "ss_hot": ("ss_cold", 125),
              "ff_cold": ("ff_cold", -40), "ff_hot": ("ff_cold", 125)}
    for name, (sweep, temp) in points.items():
        data = np.loadtxt(BUILD / "plot_temp" / sweep / "temp.txt", skiprows=1)
        row = data[data[:, 0] == temp][0]
        upper.plot(row[0], row[1], marker="*", markersize=12, color="black", linestyle="none")
        offset = (6, -10) if name.startswith("ss") else (6, 4)
        upper.annotate(name, (row[0], row[1]), textcoords="offset points", xytext=offset, fontsize=7)
    upper.axhspan(0.94, 1.06, color="green", alpha=0.08)
    upper.set_ylabel("gm x Rref")
    upper.set_title("Loaded RF cell against temperature (schematic)")
    lower.set_ylabel("iout0 (uA)")
    lower.set_xlabel("temperature (C)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(IMAGES / "temperature.png")


def supply():
    run("benches/blocks/plot_supply.sp", CORNERS)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(BUILD / "plot_supply" / corner / "supply.txt")
        if data.ndim != 2 or data.shape[1] != 8:
            sys.exit(f"plots: garbled supply sweep at {corner}")
        change = 100 * (data[:, 1] - data[0, 1]) / data[0, 1]
        axes.plot(data[:, 0], change, label=f"{corner}, {data[0, 1]:.1f} uA at 1.08 V")
    axes.axhspan(-2, 2, color="green", alpha=0.08)
    finish(figure, axes, IMAGES / "supply.png", "Output current against supply (schematic)", "supply (V)",
           "iout0 change from 1.08 V (%)", legend_size=7)


def wake():
    corners = {"tt": "tt", "ss_hot": "ss_hot, the slowest wake"}
    run("benches/blocks/plot_wake.sp", list(corners))
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    for corner, label in corners.items():
        data = np.loadtxt(BUILD / "plot_wake" / corner / "wake.txt")
        if data.ndim != 2 or data.shape[1] != 6:
            sys.exit(f"plots: garbled wake run at {corner}")
        time = data[:, 0] * 1e6
        upper.plot(time, data[:, 1], label=label)
        middle.plot(time, data[:, 3], label=label)
        lower.plot(time, data[:, 5], label=label)
    upper.set_ylabel("en (V)")
    middle.set_ylabel("iout0 (uA)")
    lower.set_ylabel("RF cell 0 (mA)")
    lower.set_xlabel("time (us)")
    upper.set_title("Sleep at 30 us and wake at 60 us (schematic)")
    for axes in (upper, middle, lower):
        axes.set_xlim(25, 90)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "wake.png")
    plt.close(figure)


def record():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        "# generated by flow/plots.py (make plots)",
        f"# run: make plots at commit {head.stdout.strip() or 'unknown'}, {today}",
        "# netlist: schematic",
        "image,deck,corners",
        "startup.png,plot_startup,tt ss_cold ss_hot ff_cold ff_hot",
        "temperature.png,plot_temp,tt ss_cold ff_cold",
        "supply.png,plot_supply,tt ss_cold ss_hot ff_cold ff_hot",
        "wake.png,plot_wake,tt ss_hot",
    ]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "plots.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    startup()
    temperature()
    supply()
    wake()
    record()
