import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import logic_power  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402


# dac_core from the deck's log, and dac_digital in the same conversion
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    core_mw = logic_power.figure((folder / "run.log").read_text(), "p_core_mw")
    digital_mw = logic_power.measure(folder)["Total"]["total"] * 1e3
    print(f"p_dac_digital_mw = {digital_mw:.4f}")
    print(f"p_mw = {core_mw + digital_mw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, logic_power.BenchError, OSError) as error:
        print(f"power measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
