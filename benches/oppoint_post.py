#!/usr/bin/env python3
"""Copies the oppoint bench's report (oppoint.txt under the run folder given) to standard output."""
import glob
import sys

files = glob.glob(f"{sys.argv[1]}/**/oppoint.txt", recursive=True)
if len(files) != 1:
    sys.exit(f"oppoint_post: expected one oppoint.txt under {sys.argv[1]}, found {len(files)}")
sys.stdout.write(open(files[0]).read())
