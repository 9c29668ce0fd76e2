# ------------------------------------------------------------------------------
# settle_post.py    settling time and overshoot of both step edges
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from circtrimfilter.measure import MeasurementError, read_wrdata, step_response, worst

# edge start and window end, as the settle decks schedule their packets
EDGES = ((600e-9, 1300e-9), (1300e-9, 2000e-9))


def main():
    record = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt")
    if "time" not in record or "v(out)" not in record:
        raise MeasurementError("settle.txt lacks time or v(out)")

    results = [step_response(record["time"], record["v(out)"], start, end)
               for start, end in EDGES]
    if results[0].step <= 0 or results[1].step >= 0:
        raise MeasurementError("edges are not up then down")

    print(f"settle_ns = {worst(r.settle_time for r in results) * 1e9:.2f}")
    print(f"overshoot_pct = {worst(r.overshoot_pct for r in results):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        sys.exit(1)
