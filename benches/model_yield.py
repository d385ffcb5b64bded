from __future__ import annotations

import argparse
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import live_nodeset, main_guard, settings, BenchError
from model.mismatch import BlockDraws, trimmed_windows, yield_table
from model.trim import MID_CODE
from model_bench import amplifier, gain_stage, live_lines, reference

FIRST_SEED = 101  # apart from the seeds of signoff's whole-regulator samples (1 to 30)


def mismatch_header(cfg: dict, seed: int) -> str:
    """This corner's header with the kit's mismatch sections and its own seed."""
    text = open(cfg["header"]).read()
    text, n = re.subn(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP)\.lib \w+?)(_mismatch)?$", r"\1_mismatch",
                      text, flags=re.M)
    if n != 4:
        raise BenchError(f"model yield: found {n} of the 4 corner sections to give mismatch in {cfg['header']}")
    text, n = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if n != 1:
        raise BenchError("model yield: the header sets no seed")
    path = cfg["dir"] / f"header_{seed}.spice"
    path.write_text(text)
    return str(path)


def sample(cfg: dict, nodeset: list[str], seed: int):
    """One draw of each block, each in its own run."""
    folder = cfg["dir"] / f"seed_{seed}"
    folder.mkdir(exist_ok=True)
    own = dict(cfg, dir=folder, header=mismatch_header(cfg, seed))
    ref, _ = reference(own, nodeset, noise=False)
    divider, _, _ = gain_stage(own, nodeset, noise=False, taps=False)
    amp, _ = amplifier(own, nodeset, noise=False)
    return ref, divider, amp


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--block-samples", type=int, required=True)
    parser.add_argument("--draws", type=int, required=True)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    if args.block_samples < 10 or args.draws < 100:
        raise ValueError("model yield: at least 10 block samples and 100 draws")
    cfg = settings()

    # NOMINAL BLOCKS
    cfg["nodeset"] = live_nodeset(cfg, MID_CODE, "dc 1", 27.0)
    nodeset = live_lines(cfg)
    ref, _ = reference(cfg, nodeset, noise=False)
    divider, tap, _ = gain_stage(cfg, nodeset, noise=False)
    amp, _ = amplifier(cfg, nodeset, noise=False)

    # BLOCK SAMPLES
    seeds = range(FIRST_SEED, FIRST_SEED + args.block_samples)
    with ThreadPoolExecutor(args.workers) as pool:
        samples = list(pool.map(lambda s: sample(cfg, nodeset, s), seeds))
    draws = BlockDraws.from_samples(ref, divider, tap, amp, samples)

    # MODEL DRAWS
    rng = np.random.default_rng(FIRST_SEED)
    windows, errors, codes = trimmed_windows(draws, args.draws, rng)
    for line in yield_table(windows, errors):
        print(line)
    print(f"block_samples = {args.block_samples}")
    print(f"draws = {args.draws}")
    print(f"code_span = {codes.max() - codes.min()}")
    for name, sd in draws.spreads().items():
        print(f"{name} = {sd:.4f}")


if __name__ == "__main__":
    main_guard(main)
