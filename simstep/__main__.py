import sys

from simstep.cli import main

sys.exit(main())
