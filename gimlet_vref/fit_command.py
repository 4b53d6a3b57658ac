"""The make fit command: the fits of one kit into fits/KIT.toml and its study page."""
import argparse
import sys
from pathlib import Path

from gimlet_vref import fit, fit_doc, kits, matching, spice


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="fit the weak-inversion model and the core resistors to single-device sweeps")
    parser.add_argument("kit")
    parser.add_argument("--out", default="fits", help="folder of KIT.toml")
    parser.add_argument("--doc", help="folder of the study page and its plots (none when omitted)")
    parser.add_argument("--folder", default="build/fit", help="run folders")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        results, left_out = fit.fit_kit(args.kit, args.folder, args.workers)
        resistors = fit.fit_resistors(args.kit, args.folder, args.workers)
        matched = matching.measure(args.kit, args.folder) if args.kit in matching.PLANS else []
    except (fit.FitError, kits.KitError, spice.SpiceError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) / f"{args.kit}.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(fit.fits_toml(args.kit, results, left_out, resistors, matched))
    print(out)
    if args.doc:
        for path in fit_doc.write(args.kit, results, left_out, Path(args.doc), resistors, matched):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
