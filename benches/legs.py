#!/usr/bin/python3
# Ring legs' bias noise
import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
import ring  # noqa: E402
from measure import MeasureError  # noqa: E402

# Band 0 has only the base leg beside the fine leg, and band 15 carries every band leg, so the
# two span the base leg's share of the current at every band the controller can choose.
BANDS = [0, 15]
# The ratio moved by under 0.1 % between vgnd at 0.25 and 0.35 V at tt, so vgnd is held at the
# level of the legs' operating-point deck rather than found from a ring transient.
VGROUND = 0.3


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_noise(folder, band, vground=VGROUND):
    """Leg-current noise at one band with the bias block and with the filter's input held quiet."""
    band_folder = folder / f"band{band}"
    band_folder.mkdir(parents=True, exist_ok=True)
    bias = ring.noise(band_folder, band, vground)
    quiet = ring.noise(band_folder, band, vground, input_level=bias["input"])
    return {"nbias": bias["nbias"], "input": bias["input"], "bias_1mhz": bias["1mhz"],
            "bias_100mhz": bias["100mhz"], "quiet_1mhz": quiet["1mhz"], "quiet_100mhz": quiet["100mhz"]}


def figures(points):
    """Printed figures from each band's noise; the ratio is the largest at 1 MHz."""
    if not points:
        raise MeasureError("no band was measured")
    out, ratios = {}, {}
    for band, point in points.items():
        for source in ("bias", "quiet"):
            for frequency in ("1mhz", "100mhz"):
                value = point[f"{source}_{frequency}"]
                if not math.isfinite(value) or value <= 0:
                    raise MeasureError(f"band {band}: leg noise {source} at {frequency} is {value}")
                out[f"leg_noise_{source}_{frequency}_a2hz_band{band}"] = value
        ratios[band] = point["bias_1mhz"] / point["quiet_1mhz"]
        out[f"leg_bias_noise_ratio_band{band}"] = ratios[band]
    out["leg_bias_noise_ratio"] = max(ratios.values())
    return out


def main():
    folder = ng.run_folder()
    corner = ng.corner_name()
    print(f"legs bench at {corner} in {folder}, vgnd held at {VGROUND} V", flush=True)

    # Measure each band with the bias block and with the filter input held quiet
    start = child_cpu()
    points = {}
    for band in BANDS:
        points[band] = band_noise(folder, band)
        point = points[band]
        print(f"band {band}: nbias {point['nbias']:.4f} V, filter input {point['input']:.4f} V, at 1 MHz "
              f"{point['bias_1mhz']:.4g} A^2/Hz with the bias block against {point['quiet_1mhz']:.4g} "
              "with the filter input held quiet", flush=True)

    # Print the figures
    out = figures(points)
    out["cpu_s"] = child_cpu() - start
    print(f"leg-current noise of the schematic legs with the filter active (hold low) at {corner}, "
          f"vctrl {ring.CENTRE} V; the ratio is the largest over bands {BANDS} at 1 MHz")
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimError, MeasureError, OSError, ValueError) as exc:
        print(f"legs bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
