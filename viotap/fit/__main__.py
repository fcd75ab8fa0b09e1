# ==============================================================================
# __main__.py: command line of the model fit
# ==============================================================================
import sys

from viotap.fit.corner import main

if __name__ == "__main__":
    sys.exit(main())
