import signal
import sys

# Loading numpy, scipy and gdstk takes a second or more, and Ctrl-C is held
# off meanwhile. An interrupt inside numpy's loading reaches gdstk as an
# ImportError with a traceback, so it cannot be caught around the import.
held = []
signal.signal(signal.SIGINT, lambda *_: held.append(True))
from .cli import INTERRUPTED, main

if held:
    print(INTERRUPTED, file=sys.stderr)
    sys.exit(130)
signal.signal(signal.SIGINT, signal.default_int_handler)
try:
    code = main()
except KeyboardInterrupt:
    print(INTERRUPTED, file=sys.stderr)
    code = 130
sys.exit(code)
