import sys

from .cli import main

# the worker processes of verify and check import this module again, and must not run the command
if __name__ == "__main__":
    sys.exit(main())
