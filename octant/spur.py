import time

import numpy as np

from octant import pump, trials
from octant.vco import fit_vtune, search_band
from octant.spice import Corner

F_REF = pump.F_REF


def main():
    corner = Corner()
    started = time.monotonic()

    band, vmid, f_vmid = search_band(corner, ())
    vtune0, kvco = fit_vtune(corner, (), band, vmid, f_vmid)

    # PFD, pump and filter at the locked vtune, at the offset where the net charge is zero
    # the oscillator's load on vtune beside the filter, as in the loop
    c_vtune = pump.vtune_capacitance(corner, band, vtune0)["c_vtune_f"]
    lock = pump.static_offset(corner, band, c_vtune, vtune=vtune0)
    ripple = pump.fourier_amplitude(lock["time"], lock["vtune"], F_REF, *lock["window"])
    print("vtune %.4f V over the last %d reference periods, %.3f mV peak to peak"
          % (float(np.mean(lock["vtune"])), pump.LOCK_LAST, 1e3 * float(np.ptp(lock["vtune"]))))
    print("net charge left %.4f fC a period (%.3f ps of offset), %d lock trials"
          % (lock["charge_c"] * 1e15, lock["residual_s"] * 1e12, lock["trials"]))

    print("bench: %.1f minutes on one thread" % ((time.monotonic() - started) / 60))
    trials.print_figures({
        "ref_spur_dbc": pump.spur_dbc(kvco, ripple, F_REF),
        "static_offset_ps": lock["offset_s"] * 1e12,
        "ripple_50mhz_uv": ripple * 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "band_code": band,
        "vtune_v": vtune0,
    })
    return 0


if __name__ == "__main__":
    trials.run_bench("spur", main)
