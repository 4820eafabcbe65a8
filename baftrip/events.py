"""Print when BOR asserts and releases in a whole-circuit run, and when CLK_OK moves."""

import sys

from baftrip.measure import WaveformError, crossings, read_waves


def events(waves):
    """(time, rail, 'asserts' or 'releases') for every BOR edge, in order."""
    found = [(when, "asserts") for when in crossings(waves, "bor", rising=True)]
    found += [(when, "releases") for when in crossings(waves, "bor", rising=False)]
    return [(when, waves.at("vdd", when), word) for when, word in sorted(found)]


def watchdog_events(waves):
    """(time, rail, 'rises' or 'falls') for every CLK_OK edge, none when the run lacks CLK_OK."""
    if "clk_ok" not in waves.signals:
        return []
    found = [(when, "rises") for when in crossings(waves, "clk_ok", rising=True)]
    found += [(when, "falls") for when in crossings(waves, "clk_ok", rising=False)]
    return [(when, waves.at("vdd", when), word) for when, word in sorted(found)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m baftrip.events WAVES", file=sys.stderr)
        return 2
    try:
        waves = read_waves(argv[0], ["vdd", "bor"])
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    start = "asserted" if waves["bor"][0] > 0.5 * waves["vdd"][0] else "released"
    print(f"BOR starts {start}")
    lines = [(when, f"BOR {word} at {when * 1e6:7.2f} us, rail {rail:.3f} V") for when, rail, word in events(waves)]
    lines += [(when, f"CLK_OK {word} at {when * 1e6:7.2f} us, rail {rail:.3f} V")
              for when, rail, word in watchdog_events(waves)]
    for _, line in sorted(lines):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
