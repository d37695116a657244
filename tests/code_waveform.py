"""A wrdata file of the output bits D9..D0 holding one code a frame, as the macro's decks write it."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dccodes  # noqa: E402


def write(test, codes, vdd=1.2):
    """Writes the waveform of codes, one a frame from frame 1 on, and removes it after the test."""
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    test.addCleanup(Path(handle.name).unlink)
    handle.write(" ".join(["time"] + [f"v(d{index})" for index in range(9, -1, -1)]) + "\n")
    rows = [(0.0, 0)]
    for frame, code in enumerate(codes):
        rows.append((dccodes.frame_start_ns(frame + 1) * 1e-9, code))
        rows.append((dccodes.frame_start_ns(frame + 2) * 1e-9 - 1e-10, code))
    for t, code in rows:
        bits = [vdd if code >> index & 1 else 0.0 for index in range(9, -1, -1)]
        handle.write(" ".join(f"{x:.6e}" for x in [t] + bits) + "\n")
    handle.close()
    return handle.name
