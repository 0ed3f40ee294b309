==================================
Bias-line driver: design failures
==================================

1. Failures met and mended
==========================

Each failure met during design is listed below with its cause and its fix.
