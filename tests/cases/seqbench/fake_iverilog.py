"""Test stand-in for iverilog: writes the -o image, or fails as FAKE_IVERILOG says."""

import os
import sys

if os.environ.get("FAKE_IVERILOG") == "fail":
    print("rtl/erdo_seq.sv:12: syntax error")
    sys.exit(2)
arguments = sys.argv[1:]
with open(arguments[arguments.index("-o") + 1], "w") as handle:
    handle.write("image stand-in\n")
