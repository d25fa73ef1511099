# The core drawn over a stale core.mag

After the gain cells' hold-off row gained two tracks, `make extract` failed with "the port VCAS is open: its labels at (267.09,144.775), (267.09,142.575) are not connected". The core script loads `core` before drawing, and in an incremental build that loaded the previous `build/layout/core.mag`, whose VCAS label sat 2.2 um lower, so the new core carried both labels. A clean build (CI) never sees it. The Makefile now removes a block's `.mag` with its `.gds` before drawing it.
