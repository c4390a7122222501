import sys

from ibcheck.cli import main

sys.exit(main())
