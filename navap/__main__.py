import sys

from navap.cli import main

if __name__ == "__main__":
    sys.exit(main())
