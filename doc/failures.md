# Design failures

Each failure met while designing meteor-lock, with its cause and the fix. Figures are schematic simulations at the named corner unless said otherwise.

