Design notes
============

Each entry is a design failure met while building Jonspan, with its cause and the fix. Every figure names
the run that produced it (bench and corner) and whether it came from the model or the transistors.

Loop closure at tt
------------------

The loop was closed at tt on behavioural blocks first and then with each transistor block swapped in.
