from octant import measure, pump, trials
from octant.trials import MAX_STEP
from octant.spice import Corner, run

BAND = 8
STOP = 60e-9
WINDOW = (20e-9, 60e-9)


def band_trial(corner):
    """benches/band.sp at one band code with vtune forced to vmid: the tank's frequency and the ratio
    of the tank to the CML divider's and the TSPC stages' 100 MHz tap."""
    folder = corner.folder / "band"
    folder.mkdir(parents=True, exist_ok=True)
    vectors = ["v(tp)", "v(tn)", "v(fb100)"]
    setup = corner.includes() + ".options klu\n"
    setup += ".param vdd_run=%g band_code=%d force=1\n" % (corner.vdd, BAND)
    setup += ".ic v(tp)=%g v(tn)=%g\n" % (corner.vdd / 2 + 0.1, corner.vdd / 2 - 0.1)
    setup += (".control\nset num_threads=1\nset wr_singlescale\nsave %s\ntran 1p %g 0 %g\nwrdata band.txt %s\n"
              ".endc\n" % (" ".join(vectors), STOP, MAX_STEP, " ".join(vectors)))
    (folder / "band_setup.spice").write_text(setup)
    run(trials.BAND_DECK.read_text(), folder, "band")
    data = measure.read_wrdata(folder / "band.txt", ["tp", "tn", "fb100"])
    tank = measure.frequency(data["time"], data["tp"] - data["tn"], 0.0, *WINDOW)
    tap = measure.frequency(data["time"], data["fb100"], corner.vdd / 2, *WINDOW)
    return tank, tank / tap


def main():
    corner = Corner()
    currents = pump.pump_currents(corner, BAND)
    reset = pump.pfd_reset_delay(corner, BAND)
    values = pump.filter_values(corner)
    tank, ratio = band_trial(corner)
    print("pump: UP %s uA" % " ".join("%.1f" % (value * 1e6) for value in currents["up_a"]))
    print("pump: DN %s uA" % " ".join("%.1f" % (value * 1e6) for value in currents["dn_a"]))
    trials.print_figures({
        "icp_ua": currents["icp_a"] * 1e6,
        "icp_r_v": currents["icp_a"] * values["r_ohm"],
        "match_pct": currents["match_pct"],
        "vmid_v": currents["vmid_v"],
        "up_width_ps": reset["up_width_s"] * 1e12,
        "dn_width_ps": reset["dn_width_s"] * 1e12,
        "r_kohm": values["r_ohm"] / 1e3,
        "c1_pf": values["c1_f"] * 1e12,
        "c2_pf": values["c2_f"] * 1e12,
        "band%d_ghz" % BAND: tank / 1e9,
        "divider_ratio": ratio,
    })
    return 0


if __name__ == "__main__":
    trials.run_bench("pll_crossing", main)
