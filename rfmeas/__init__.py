# RF measurements for Rielna
