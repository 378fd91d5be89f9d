============
Design notes
============

These notes keep each design failure met while the blocks were brought up, with its cause and its fix, and the attempts that did not lead to a fix. Each block has its own file under ``doc/notes``. Every figure in them comes from a schematic simulation at the corner named beside it, run by hand or by the bench named, unless the note says it is from the model.

The leaf schematics were first written as text by small scripts, kept outside the repository, that place the kit symbols and put a net label on every pin. The scripts are not part of the project: the schematics in ``xschem/`` are the sources and are edited directly from now on.

.. include:: notes/vco.rst
.. include:: notes/vcobench.rst
.. include:: notes/vconoise.rst
.. include:: notes/vcoamp.rst
.. include:: notes/startup.rst
.. include:: notes/cml.rst
.. include:: notes/mmd.rst
.. include:: notes/pump.rst
.. include:: notes/logic.rst
.. include:: notes/model.rst
.. include:: notes/loop.rst
