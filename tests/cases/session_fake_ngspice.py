import os
import re
import sys

# An ngspice in pipe mode that answers every echo, and then fails as SESSION_FAKE says: with exit, it leaves
# with status 3 on quit; with silent, it answers the first batch only and then reads on without a word.
MODE = os.environ.get("SESSION_FAKE", "")

batches = 0
for line in sys.stdin:
    line = line.strip()
    if line == "quit":
        sys.exit(3 if MODE == "exit" else 0)
    if MODE == "silent" and batches:
        continue
    if match := re.fullmatch(r'echo "(.*)"', line):
        print(match.group(1), flush=True)
        batches += match.group(1).startswith("ovtri_session_ready")
