#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# decouple.py   trim decoupling coefficients of the calibration sequencer
# ------------------------------------------------------------------------------
"""Print the DECOUPLE coefficients of logic/cal_seq.sv.

A bank's own step reaches the spacing into node k+d by share[d], so the own
steps that cancel spacing errors e are -S^-1 e, with S the circulant matrix
of the shares. The sequencer holds e as 8 K(k) - sum K (K(k) is a sum of 16
delay-line codes, so one unit is step/128 ps) and applies the inverse in
1/2048 of a trim code: G[d] = q[d] 16 step / lsb, q the first column of
S^-1. The defaults are the model bench's figures at tt_25C_1v80 in the
sign-off run of commit 20e3afc (block_trim_share1 to 7, block_trim_lsb_ps,
block_dcdl_range_ps over 255 codes).
"""
import argparse

import numpy as np

SHARE    = [1.0, -0.5325, 0.1699, -0.1470, 0.3995, 0.2796, -0.1893, 0.0506]
STEP_PS  = 4.229     # delay-line step, 1078.4 ps over 255 codes
LSB_PS   = 2.855     # trim step into the bank's own node
SCALE    = 2048
BITS     = 6


def coefficients(share=SHARE, step_ps=STEP_PS, lsb_ps=LSB_PS):
    share = np.asarray(share, dtype=float)
    matrix = np.array([[share[(j - m) % 8] for m in range(8)] for j in range(8)])
    column = np.linalg.inv(matrix)[:, 0]
    values = np.round(column * SCALE / 128 * step_ps / lsb_ps).astype(int)
    if np.any(np.abs(values) >= 2 ** (BITS - 1)):
        raise ValueError(f"coefficients {values.tolist()} need more than {BITS} bits")
    return values.tolist()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--share", type=float, nargs=8, default=SHARE)
    parser.add_argument("--step", type=float, default=STEP_PS)
    parser.add_argument("--lsb", type=float, default=LSB_PS)
    args = parser.parse_args()
    for d, value in enumerate(coefficients(args.share, args.step, args.lsb)):
        print(f"{d}: {value}")


if __name__ == "__main__":
    main()
