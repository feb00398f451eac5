.subckt core_wells vdd vss sp sq1 sq2 sa1 sb1 sa2 sb2 smp smn
* Magic extracts no junction between an isolated p-well and the deep n-well, so the junctions
* sit here, one level above the core, for the schematic and the extracted core alike. The kit's
* pw2dn diode gives microamps of false current into a current-fed node in ngspice, so they are
* linear capacitors at its 0.25 fF/um^2.
CDWP sp vdd 165f $ pair P, 30 x 22 um
CDWQ1 sq1 vdd 80f $ pair Q, 16 x 20 um
CDWQ2 sq2 vdd 80f $ pair Q, 16 x 20 um
CDWA1 sa1 vdd 20f $ sink cascode well, 10 x 8 um
CDWB1 sb1 vdd 20f $ sink cascode well
CDWA2 sa2 vdd 20f $ sink cascode well
CDWB2 sb2 vdd 20f $ sink cascode well
CDWMP smp vdd 10f $ master cascode well, 6 x 5 um
CDWMN smn vdd 10f $ master cascode well
CDNW vdd vss 960f $ deep n-well to substrate at 0.1 fF/um^2, 120 x 80 um
.ends core_wells
