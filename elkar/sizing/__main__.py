# Unit-cell sizing entry point

import sys

from .flow import main

sys.exit(main())
