"""Hand calculations that each kind of characterised figure is held to."""

import math

# MISMATCH (kit mismatch corner files, sigma of vth0 = slope / sqrt(W L) with W, L in um)
VTH0_SLOPE_MV_UM = {
    "nfet_01v8": 3.356,    # sky130_fd_pr__nfet_01v8__vth0_slope
    "pfet_01v8": 5.856,    # sky130_fd_pr__pfet_01v8__vth0_slope
}


def pelgrom_ratio_sigma_pct(device, w, l, fingers_ref, fingers_out, gm_id):
    """Sigma of a mirror's current ratio error from vth0 mismatch alone.

    Each finger varies on its own, so a device of n fingers has 1/sqrt(n)
    of one finger's sigma; the reference and output add in quadrature.
    """
    if w <= 0 or l <= 0:
        raise ValueError("W and L must be positive")
    if fingers_ref < 1 or fingers_out < 1:
        raise ValueError("both devices need at least one finger")
    if not gm_id > 0:
        raise ValueError(f"gm/Id must be positive, not {gm_id}")
    finger_mv = VTH0_SLOPE_MV_UM[device] / math.sqrt(w * l)
    sigma_mv = finger_mv * math.sqrt(1 / fingers_ref + 1 / fingers_out)
    return 100 * gm_id * sigma_mv / 1000
