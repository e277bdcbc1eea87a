#!/usr/bin/env python3
"""Flag delay against the slope of the drop, for the datasheet: the ramp bench at several slopes."""

import ramp
import simulate

SLOPES_MV_PER_US = (5, 10, 20, 50, 100)


def main():
    corner = simulate.Corner()
    code, vth_mv, ron, _ = simulate.threshold_at(corner)
    print(f"trim_code = {code}")
    print(f"vth_trimmed_mv = {vth_mv:.4f}")
    for slope in SLOPES_MV_PER_US:
        figures = ramp.ramp(corner, code, vth_mv, ron, name=f"ramp{slope}", slope=slope * 1e3)
        print(f"slope{slope}_mv_per_us = {figures['slope_mv_per_us']:.3f}")
        print(f"delay{slope}_ns = {figures['delay_ns']:.3f}")


if __name__ == "__main__":
    simulate.main(main, "slopes")
