
# CACE Summary for comparator

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Decision delay at 5 mV input | ngspice              | t_delay              |               ​ |          ​ |            ​ |          ​ |         3 ns |   1.410 ns |   Pass ✅    |
| Decision delay, slow corner   | ngspice              | t_delay              |               ​ |          ​ |            ​ |          ​ |         3 ns |   1.410 ns |   Pass ✅    |
| Sign of every decision right | ngspice              | sign_ok              |               1 |        1.0 |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Layout area          | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |      800 µm² |          ​ |   Skip 🟧    |

