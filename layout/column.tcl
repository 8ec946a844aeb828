# Column layout: 16 bitcells over the header, precharge and write driver, and sense amplifier
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here bitcell.tcl]
source [file join $here periphery.tcl]

load column -quiet
snap internal

# periphery rows from the bottom up: sense amplifier, prech_write, header; each n-row
# shares its channel with the p-row above it
set rows {
    {nmos VSS {tap sense.MQN sense.MSNA sense.MFA sense.MES ~sense.MFB ~sense.MSNB tap}}
    {pmos VDDL {tap sense.MQP sense.MSPA ~sense.MSPB tap}}
    {nmos VSS {tap sense.MONL sense.MKNL sense.MSZ sense.MEL ~sense.MSO ~sense.MKNR ~sense.MONR tap}}
    {pmos VDD {tap sense.MOPL sense.MKPL sense.MPSL sense.MEQS ~sense.MPSR ~sense.MKPR ~sense.MOPR tap}}
    {nmos VSS {tap sense.MLNL sense.MT ~sense.MLNR tap}}
    {pmos VDD {tap sense.MILH sense.MIL sense.MLPL sense.MRL gap ~sense.MRR ~sense.MLPR ~sense.MIR ~sense.MIRH tap}}
    {nmos VSS {tap prech.MDL prech.MWL ~prech.MWR ~prech.MDR prech.MDN tap}}
    {pmos VDD {tap prech.MKL prech.MPL prech.MEQ ~prech.MPR ~prech.MKR prech.MDP tap}}
    {nmos VSS {tap header.MCN header.MCS header.MNA header.MNH header.MGN header.MRS header.MRS2 tap}}
    {pmos VDD {tap header.MCH header.MCA header.MIA header.MIH header.MH header.MGP header.MSH tap}}
}

set ports {PCHB WEN D AST SAE HOLD HOLDB Q VDD VDDP VDDL VSS}

# array above y = 0; the periphery takes the first line of each of its nets
set interface [bitcell::array]
set array_lines {}
foreach net {BL BLB VDDC VSS VDD} {
    lappend array_lines [list $net {*}[lindex [dict get $interface $net] 0]]
}

periphery::read_netlist [file join $root spice column.sp] [file join $root build cells]
set pairs {BL BLB sense.sl sense.slb sense.zero sense.one sense.ql sense.qlb sense.na sense.nb}
set extent [periphery::build $rows $array_lines $ports $pairs {header.CA 4 1.0} -0.8]
puts "periphery extent: $extent"

select top cell
drc check
drc catchup
set errors [drc listall why]
puts "drc: [llength $errors] rules broken"
foreach {rule boxes} $errors { puts "  $rule: [llength $boxes] [lrange $boxes 0 2]" }
file mkdir [file join $root build layout]
cd [file join $root build layout]
save column
gds write column
quit -noprompt
