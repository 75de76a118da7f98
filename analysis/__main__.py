"""SNDR, largest spur and signal level of a bitstream file."""

import argparse
import sys

from .spectrum import AnalysisError, largest_spur, read_bitstream, signal_dbfs, sndr_db


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis")
    parser.add_argument("bitfile", help="one decision per line, 0 or 1")
    parser.add_argument("--bin", type=int, required=True, help="signal bin after the skip")
    parser.add_argument("--skip", type=int, default=0, help="samples dropped from the start")
    parser.add_argument("--fs", type=float, default=5.12e6, help="sampling rate in Hz")
    args = parser.parse_args(argv)

    try:
        bits = read_bitstream(args.bitfile)
        if not 0 <= args.skip < len(bits):
            raise AnalysisError(f"{args.bitfile}: cannot skip {args.skip} of {len(bits)} samples")
        bits = bits[args.skip:]
        sndr = sndr_db(bits, args.bin, fs=args.fs)
        spur_level, spur_hz, _ = largest_spur(bits, args.bin, fs=args.fs)
        signal = signal_dbfs(bits, args.bin, fs=args.fs)
    except AnalysisError as error:
        print(f"analysis: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.2f}")
    print(f"spur_dbfs = {spur_level:.2f}")
    print(f"spur_hz = {spur_hz:.1f}")
    print(f"signal_dbfs = {signal:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
