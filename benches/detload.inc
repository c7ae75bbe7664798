* DET pin load: 1 Mohm in parallel with 10 pF (bench only, not part of the IP).
rdet det 0 1meg
cdet det 0 10p
