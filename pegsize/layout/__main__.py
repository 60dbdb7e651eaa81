# ------------------------------------------------------------------------------
# __main__.py  command line of pegsize.layout
# ------------------------------------------------------------------------------
import sys

from pegsize.layout import main

sys.exit(main())
