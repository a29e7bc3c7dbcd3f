import pytest

from kaylo import divider, model

# HAND-MADE BLOCKS
# The OTA sinks almost nothing from VG, so Vid is a few microvolts and the output follows VREF,
# the offset and the line term alone.
IVG_A = 1e-9
IT_A = 1e-6
SLOPE = 1.3
BLOCK_VIN_V = 1.8


def hand_blocks(line_v_per_v=0.0, vos_v=0.0, vos_sigma_v=0.0, ratio_sigma=0.0, ratios=None, corner="tt"):
    ratios = tuple(divider.tap_ratios() if ratios is None else ratios)
    temperatures = tuple(
        model.Temperature(
            temp_c=temp,
            vin_v=BLOCK_VIN_V,
            loads=tuple(
                model.LoadPoint(load_a=load, vg_v=0.9, tail_v=0.3, ivg_a=IVG_A, it_a=IT_A, vos_v=vos_v, n=SLOPE)
                for load in model.LOADS_A
            ),
            line_v_per_v=line_v_per_v,
            ratios=ratios,
        )
        for temp in model.TEMPS_C
    )
    return model.Blocks(
        corner=corner, vref_v=divider.VREF_V, temperatures=temperatures,
        vos_sigma_v=vos_sigma_v, ratio_sigma=ratio_sigma, noise=None,
    )


@pytest.fixture
def make_blocks():
    return hand_blocks
