# ==============================================================================
# core_balance.py  I/Q gain balance of a conversion run
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from farlow import iq, raw, tone  # noqa: E402
from farlow.post import CONVERSION_START, channel, emit, run_folder  # noqa: E402
from farlow.tone import RF_HZ, MeasurementError  # noqa: E402


def main():
    try:
        plot = raw.read_plot(run_folder() / "conversion.raw", "tran")
        rf = tone.tone(plot.scale, plot["v(rf)"], RF_HZ, CONVERSION_START)
        gain_i = tone.db(channel(plot, "v(bb_ip)", "v(bb_in)", CONVERSION_START, label="I channel") / rf)
        gain_q = tone.db(channel(plot, "v(bb_qp)", "v(bb_qn)", CONVERSION_START, label="Q channel") / rf)
        emit("iq_gain_db", iq.gain_mismatch_db(gain_i, gain_q))
    except (MeasurementError, raw.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
