==========================
Tonwell design notes
==========================

Each design failure met while building Tonwell is kept here with its cause
and its fix. Figures name the run that showed them.

1. Leaf cells
=============

