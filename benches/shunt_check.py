#!/usr/bin/python3
# Node shunt check of the ring table
import argparse
import pathlib
import re
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402
import pll_blocks  # noqa: E402

OPTION = re.compile(r"^(\.option\b.*?)\s+rshunt=\S+(.*)$", re.I | re.M)


def with_shunt(text, shunt):
    """The deck with its node shunt set to the value given, or without one for 'none'."""
    if len(OPTION.findall(text)) != 1:
        raise ng.SimError("the ring deck has no single .option line with rshunt")
    value = "" if shunt == "none" else f" rshunt={float(shunt):g}"
    return OPTION.sub(lambda m: f"{m.group(1)}{value}{m.group(2)}", text)


def differences(rows, reference):
    """Largest move of each shunt's frequencies against the reference's, in %, where both ran."""
    base = rows.get(reference)
    if base is None:
        raise ng.SimError(f"the reference shunt {reference} did not run")
    out = {}
    for shunt, freqs in rows.items():
        if shunt == reference or freqs is None:
            continue
        moves = [100 * (f / b - 1) for f, b in zip(freqs, base)]
        out[shunt] = max(moves, key=abs)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="one band of the ring table with each node shunt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--step", type=float, default=3.3, help="largest step in ps")
    parser.add_argument("--shunts", nargs="+", default=["1e9", "none"], help="rshunt values, or none")
    parser.add_argument("--reference", default="none", help="shunt that the others are compared with")
    args = parser.parse_args(argv)
    folder = ng.run_folder()
    print(f"node shunt check at {ng.corner_name()}, band {args.band}, in {folder}", flush=True)

    # Run the band with each shunt from its own copy of the deck
    source = pll_blocks.DECKS / "model_ring.sp"
    rows, cpu = {}, 0.0
    for shunt in args.shunts:
        decks = folder / f"decks_{shunt}"
        decks.mkdir(parents=True, exist_ok=True)
        (decks / source.name).write_text(with_shunt(source.read_text(), shunt))
        pll_blocks.DECKS = decks
        runs = pll_blocks.Runs(folder / f"rshunt_{shunt}")
        try:
            rows[shunt] = pll_blocks.ring_points(runs, args.band, max_step=args.step * 1e-12)
            text = " ".join(f"{f / 1e9:.5f}" for f in rows[shunt])
            print(f"rshunt {shunt}: {text} GHz", flush=True)
        except ng.SimError as exc:
            rows[shunt] = None
            print(f"rshunt {shunt}: failed, {str(exc).splitlines()[0]}", flush=True)
        cpu += runs.total()
        shutil.rmtree(decks)

    # Compare where both ran
    for shunt, move in differences(rows, args.reference).items():
        print(f"rshunt {shunt} against {args.reference}: largest move {move:+.4f} %", flush=True)
    print(f"cpu_s = {cpu:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, measure.MeasureError, OSError) as exc:
        print(f"shunt check failed: {exc}", file=sys.stderr)
        sys.exit(1)
