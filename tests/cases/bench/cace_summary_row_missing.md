
# CACE Summary for comparator

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Decision delay at 5 mV input | ngspice              | t_delay              |               ​ |          ​ |            ​ |          ​ |         3 ns |   1.410 ns |   Pass ✅    |
| Layout area          | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |      800 µm² |          ​ |   Skip 🟧    |

