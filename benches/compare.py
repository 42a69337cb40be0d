import sys

from evelm.compare import main

if __name__ == "__main__":
    sys.exit(main())
