import sys

from design.core_design import main

sys.exit(main(sys.argv[1:]))
