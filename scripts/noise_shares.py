#!/usr/bin/env python3
"""Noise shares by device"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.noise import device_shares  # noqa: E402


def main():
    log = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/blocks/spec/block_noise_breakdown/tt/run.log")
    total, shares = device_shares(log.read_text())
    print(f"noise_shares: {log}, total output noise {total * 1e6:.1f} uV rms")
    for device, share in shares[:12]:
        print(f"{100 * share:5.1f} %  {device}")


if __name__ == "__main__":
    main()
