"""Hand calculations that each kind of characterised figure is held to."""

import math

# MISMATCH (libs.tech/combined/continuous: sigma of vth0 = slope / sqrt(W L), W and L in um)
VTH0_SLOPE_MV_UM = {
    "nfet_01v8": 3.356,    # sw_mm_vth0_sky130_fd_pr__nfet_01v8 in models_global.spice
    "pfet_01v8": 5.856,    # sw_mm_vth0_sky130_fd_pr__pfet_01v8
}


def geometry_factor(device, w, l):
    """The nfet_01v8 subcircuit scales its vth0 shift, mismatch included, with W and L.

    The factor is the product in delvto of models_fet.spice; the pfet_01v8
    subcircuit adds its mismatch term outside that product.
    """
    if device != "nfet_01v8":
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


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
    finger_mv = VTH0_SLOPE_MV_UM[device] * geometry_factor(device, w, l) / math.sqrt(w * l)
    sigma_mv = finger_mv * math.sqrt(1 / fingers_ref + 1 / fingers_out)
    return 100 * gm_id * sigma_mv / 1000
