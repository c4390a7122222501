import sys

from ibchar.cli import main

sys.exit(main())
