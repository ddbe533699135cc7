import json
from pathlib import Path

from azuvane import lookup, specs
from azuvane.sizing import detector
from azuvane.sizing.sizes import DETECTOR, SizesError, parse, write
from azuvane.spice import SpiceError, corners


def add_arguments(parser):
    parser.add_argument("--specs", default="specs")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--limits", default="signoff/deadtime.limits.toml")
    parser.add_argument("--out", default="build/sizing")


def report(sizes, predicted):
    lines = ["device      width um  length um  fingers  units"]
    for name in ("m4", "m10", "m10r", "cdetec", "delay_cap"):
        entry = sizes[name]
        lines.append(f"{name:<11} {entry['width_um']:>8.2f}  {entry['length_um']:>9.2f}  {entry['fingers']:>7}  {entry['units']:>5}")
    lines.append("")
    lines.append("case            balance ns  m9 nA  off %  tail %  window ns  V_B V  clamp V")
    for case, figures in predicted.items():
        lines.append(f"{case:<15} {figures['balance_ns']:>10.2f}  {figures['m9_na']:>5.1f}  {figures['m10_off_pct']:>5.2f}"
                     f"  {figures['tail_share_pct']:>6.2f}  {figures['window_ns']:>9.1f}  {figures['vb_v']:>5.3f}"
                     f"  {figures['vclamp_v']:>7.3f}")
    return "\n".join(lines)


def command(args):
    try:
        locked = corners(args.limits)
        wanted = specs.load(args.specs)
        tables = {name: lookup.load_corner(args.tables, name) for name in locked}
        sizes, predicted = detector.size(tables, locked, wanted)
        parse(sizes, DETECTOR)
    except (specs.SpecError, lookup.TableError, detector.SizingError, SizesError, SpiceError, OSError,
            ValueError) as error:
        print(f"size: error: {error}")
        return 1

    out = Path(args.out)
    write(out / "sizes.json", sizes)
    (out / "predicted.json").write_text(json.dumps(predicted, indent=2, sort_keys=True) + "\n")
    print(report(sizes, predicted))
    print(f"size: wrote {out / 'sizes.json'} and {out / 'predicted.json'}")
    return 0
