# CI: Magic without PDK_ROOT in the environment

The first try of a CI run ran `.ci/run` with nothing in the environment but HOME and PATH, and `make layout` stopped
at once. The kit's `sky130A.magicrc` finds its technology file through the PDK_ROOT
environment variable and otherwise looks under the user's home, which was empty, so Magic read no technology and
wrote no GDS. The Makefile had `PDK_ROOT ?= /opt/pdk` as a make variable only.

The Makefile now exports PDK_ROOT and FLOW_HOME with their defaults, so Magic and the flow see the same kit as make
does. The second try of that CI run passed.
