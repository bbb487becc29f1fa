"""Test stand-in for vvp -n IMAGE: prints the log that FAKE_VVP_<TOP> names, exits with FAKE_VVP_EXIT."""

import os
import sys
import time

top = os.path.basename(sys.argv[-1]).removesuffix(".vvp")
time.sleep(float(os.environ.get("FAKE_VVP_SLEEP", "0")))
with open(os.environ[f"FAKE_VVP_{top.upper()}"]) as handle:
    sys.stdout.write(handle.read())
sys.exit(int(os.environ.get("FAKE_VVP_EXIT", "0")))
