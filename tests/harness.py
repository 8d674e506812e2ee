# ------------------------------------------------------------------------------------------------
# harness.py  runner shared by the benches' measurement tests
# ------------------------------------------------------------------------------------------------
import sys


def run(cases, title, known_misses=frozenset()):
    """Run every case, print PASS or FAIL for each and a count, and exit non-zero when a case not
    listed in known_misses fails. A case that raises counts as a failure."""
    passed, failing = 0, []
    for fn in cases:
        try:
            ok = bool(fn())
        except Exception as e:  # a crash is a failure
            ok = False
            print(f"{fn.__name__}: crashed: {e!r}")
        miss = "" if ok or fn.__name__ not in known_misses else " (listed miss)"
        print(f"{'PASS' if ok else 'FAIL'} {fn.__name__}{miss}")
        if ok:
            passed += 1
        else:
            failing.append(fn.__name__)
    print(f"{title}: {passed} passed, {len(failing)} failed")
    sys.exit(1 if set(failing) - set(known_misses) else 0)


def fails(fn, *args):
    """True when fn(*args) refuses its input (SystemExit, as the benches' readers do)."""
    try:
        fn(*args)
    except SystemExit:
        return True
    return False

