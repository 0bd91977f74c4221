import sys

from tatra.netlist import main

sys.exit(main())
