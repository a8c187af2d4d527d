# Request whose max corner lies at -20 C

pad      sky130_fd_io__top_gpiov2
band     3v3
typ      {process 0  vddio 3.30 vccd 1.80 temp 25}
min      {process -1 vddio 2.97 vccd 1.60 temp 125}
max      {process 1  vddio 3.63 vccd 1.95 temp -20}
modes    all
fixtures {{r 50 v 0} {r 50 v vddio}}
package  {r 0.2 l 2.5n c 0.5p}
