.. provisional copy of the transistor wake sweep's counts (make wake-sweep); make sweep replaces it with the model's table

.. list-table:: Settling after the clamp release
   :header-rows: 1

   * - Code
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - slow_cold (ns)
     - 778
     - 419
     - 284
     - 218
     - 181
     - 157
     - 140
     - 128
     - 121
     - 119
     - 121
   * - SETTLE_CYCLES
     - 60
     - 31
     - 19
     - 13
     - 10
     - 10
     - 10
     - 9
     - 9
     - 8
     - 8
