import sys

from barnacle.proof.run import main

sys.exit(main())
