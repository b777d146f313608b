# Stand-in for the stock flow's Makefile, for the missing Liberty case
