gds readonly true
gds read build/gds/mahogany_driver.gds
load mahogany_driver
select top cell
port makeall

# USE AND DIRECTION
foreach {name use direction} {
    VDD power inout
    VSS ground inout
    VIN signal input
    VREF signal input
    VOUT signal output
    IBIAS signal input
    PD signal input
    LP signal input
} {
    findlabel $name
    port use $use
    port class $direction
}

lef write build/lef/mahogany_driver.lef -hide
quit -noprompt
