.. ==============================================================================
.. flow_corner_sessions.rst  one timing session per corner
.. ==============================================================================

Timing the routed controller corner by corner
=============================================

The first timing script of the routed controller loaded the slow corner, reported it, cleared the
database with ord::clear and loaded the fast corner. OpenROAD stopped with a segmentation fault in
ord::clear.

Cause
-----

The backtrace ends in the timer's path deletion (sta::Search::deletePaths), which walks the
instances of the database that ord::clear has just removed. The script did nothing unusual, so
this was taken as a fault of this OpenROAD build and worked around.

Fix
---

The flow script starts one OpenROAD session for each corner. One corner loaded at a time also
keeps the latency of one corner out of the other.
