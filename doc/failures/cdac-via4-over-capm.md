# Via4 over a capacitor cut off its top plate

The met5 sheet that first joined the array's top-plate columns reached them through a via4 over the middle of each column, on the capm of a unit in the middle row. LVS then found 32 capacitors in that row whose top plates were nets of their own, not TOP (signoff's lvs on `signoff/cdac.toml`). Magic drops the via3 contact of a capm where a via4 stands on it, so those units lost their top plates' only link to the column.

The fix moves each via4 into the gap beside the middle row, where the met4 column crosses no capm. LVS then matched, and the layout keeps the via4s there under the met5 strips that later replaced the sheet.
