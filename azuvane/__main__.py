import sys

from azuvane.cli import main

sys.exit(main())
