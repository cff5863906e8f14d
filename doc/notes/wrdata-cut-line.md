# Record cut off mid-line

We cut a mixing record at a fixed byte count, in the middle of a row, and the reader accepted it. The partial last row still held five fields that parsed as numbers, so only the window check stopped it. A time value cut short (3.68e-08 read as 3.68) would instead look like a record reaching past the window.

ngspice ends every row with a newline, so the reader now rejects a file whose last line has none.
