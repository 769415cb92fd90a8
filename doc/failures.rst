Design failures
===============

Each entry is a circuit or piece of logic that did not work the first time, with what caused it and what fixed it.
