# Stand-in for the platform configuration, with no lib folder beside it
export PROCESS = ihp-sg13g2
