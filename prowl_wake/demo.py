"""Sent and received patterns of a decode run"""

import re
import sys
from pathlib import Path

SENT = 0x7A16


def received_word(text):
    match = re.search(r"received word (\S+) in decimal", text)
    if not match:
        raise ValueError("the log has no line 'received word N in decimal': did the decode deck finish?")
    return int(float(match[1]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m prowl_wake.demo FOLDER_OR_LOG", file=sys.stderr)
        return 2
    place = Path(argv[0])
    logs = [place] if place.is_file() else sorted(place.rglob("run.log"))
    if not logs:
        print(f"demo: no run.log under {place}", file=sys.stderr)
        return 1
    for log in logs:
        try:
            word = received_word(log.read_text(errors="replace"))
        except ValueError as error:
            print(f"demo: {log}: {error}", file=sys.stderr)
            return 1
        errors = bin(word ^ SENT).count("1")
        print(f"{log.parent.name}: sent {SENT:016b}, received {word:016b}, {errors} bit errors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
