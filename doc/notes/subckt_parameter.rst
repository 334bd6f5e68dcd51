Parameter on the cell's subcircuit line
=======================================

The DAC cells are sized by a parameter ``units``, which must appear with its default on the
``.subckt`` line. With ``top_is_subckt`` set, xschem 3.4.7 writes that line from a symbol
beside the schematic, if there is one, and prints only pins and the tokens of the symbol's
``format`` that precede ``@symname``. A template value is not printed.

The symbols xschem/dac_cell.sym and xschem/dac_cell_ground.sym therefore carry the format
``@name @pinlist @units=1 @symname units=@units``. On the subcircuit line the token
``@units=1`` is printed as ``units=1``. On an instance line it names no attribute and prints
nothing, and ``units=@units`` passes the instance's value. The symbols also fix the port order.
