import sys

from ilseq.cli import main

sys.exit(main())
