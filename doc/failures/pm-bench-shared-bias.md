# Phase margins of 22 to 34 degrees from a shared bias node

In the first phase-margin bench all twelve amplifier copies hung on one 10 uA ibias node, so the copies loaded each other's bias and the AC injection of one reached the others.

Each copy now has its own bias source.
