(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "adder_bus")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 27.000::27.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "adder_bus")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a[3] _054_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[3] _079_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[3] _103_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[2] _047_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[2] _056_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[2] _102_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[1] _049_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[1] _058_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[1] _101_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[0] _051_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[0] _059_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT a[0] _100_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[3] _055_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[3] _079_/B (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[2] _048_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[2] _056_/B (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[1] _050_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[1] _058_/B (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[0] _052_/A (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT b[0] _059_/B (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT carry_in _053_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT carry_in _064_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT carry_in _065_/A1 (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT en_sum _108_/A (0.0002::0.0002) (0.0002::0.0002))
    (INTERCONNECT en_a _107_/A (0.0002::0.0002) (0.0002::0.0002))
    (INTERCONNECT _047_/Y _073_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _048_/Y _073_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _049_/Y _067_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _050_/Y _067_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _051_/Y _061_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _052_/Y _061_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _053_/Y _094_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _054_/Y _080_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _055_/Y _080_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _056_/Y _057_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _056_/Y _074_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _056_/Y _078_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _057_/Y _077_/B1 (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT _058_/Y _068_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _058_/Y _071_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _059_/Y _060_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _059_/Y _062_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _060_/Y _065_/B1 (0.0001::0.0001) (0.0001::0.0001))
    (INTERCONNECT _061_/Y _062_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _061_/Y _065_/A2 (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _062_/Y _063_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _062_/Y _094_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _063_/Y _064_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _064_/Y _095_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _065_/Y _066_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _065_/Y _091_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _066_/Y _070_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _067_/Y _068_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _068_/Y _069_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _068_/Y _091_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _069_/Y _070_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _070_/Y _071_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _070_/Y _092_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _071_/Y _072_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _071_/Y _076_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _071_/Y _077_/A1 (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _072_/Y _088_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _073_/Y _074_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _073_/Y _077_/A2 (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _074_/Y _075_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _074_/Y _088_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _075_/Y _076_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _076_/Y _078_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _076_/Y _089_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _077_/Y _084_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _078_/Y _083_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _079_/Y _081_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _079_/Y _087_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _080_/Y _081_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _081_/Y _082_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _081_/Y _084_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _082_/Y _083_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _083_/Y _085_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _083_/Y _087_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _084_/Y _085_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _085_/Y _086_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _086_/Y _098_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _087_/Y _099_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _088_/Y _089_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _089_/Y _090_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _090_/Y _097_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _091_/Y _092_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _092_/Y _093_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _093_/Y _106_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _094_/Y _095_/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _095_/Y _096_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _096_/Y _105_/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _097_/Z y[2] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _098_/Z y[3] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _099_/Z y[4] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _100_/Z y[0] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _101_/Z y[1] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _102_/Z y[2] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _103_/Z y[3] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _104_/Z y[4] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _105_/Z y[0] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _106_/Z y[1] (0.0007::0.0007) (0.0007::0.0007))
    (INTERCONNECT _107_/Y _100_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _107_/Y _101_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _107_/Y _102_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _107_/Y _103_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _107_/Y _104_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _108_/Y _097_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _108_/Y _098_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _108_/Y _099_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _108_/Y _105_/TE_B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT _108_/Y _106_/TE_B (0.0000::0.0000) (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _047_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0812::0.0812) (0.0455::0.0455))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _048_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0809::0.0809) (0.0451::0.0451))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _049_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0812::0.0812) (0.0455::0.0455))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _050_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0809::0.0809) (0.0451::0.0451))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _051_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0812::0.0812) (0.0455::0.0455))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _052_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0809::0.0809) (0.0451::0.0451))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _053_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0812::0.0812) (0.0455::0.0455))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _054_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0812::0.0812) (0.0455::0.0455))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _055_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0809::0.0809) (0.0451::0.0451))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _056_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1215::0.1215) (0.1109::0.1109))
    (IOPATH B Y (0.1332::0.1332) (0.1196::0.1196))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _057_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1001::0.1005) (0.0576::0.0597))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _058_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1060::0.1060) (0.0948::0.0948))
    (IOPATH B Y (0.1177::0.1177) (0.1034::0.1034))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _059_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1060::0.1060) (0.0948::0.0948))
    (IOPATH B Y (0.1177::0.1177) (0.1034::0.1034))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _060_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0908::0.0915) (0.0529::0.0548))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _061_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0861::0.0861) (0.0891::0.0891))
    (IOPATH B Y (0.0974::0.0974) (0.0993::0.0993))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _062_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0970::0.0977) (0.0876::0.0902))
    (IOPATH B Y (0.1138::0.1139) (0.0996::0.1021))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _063_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0719::0.0724) (0.0412::0.0428))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _064_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0901::0.0901) (0.0781::0.0781))
    (IOPATH B Y (0.0692::0.0700) (0.0717::0.0717))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_a21oi_1")
  (INSTANCE _065_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1304::0.1304) (0.0788::0.0788))
    (IOPATH A2 Y (0.1423::0.1424) (0.0756::0.0781))
    (IOPATH B1 Y (0.0996::0.1003) (0.0344::0.0345))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 Y (0.0996::0.1003) (0.0344::0.0345)))
    (COND A1 == 1'b0 && A2 == 1'b1
     (IOPATH B1 Y (0.0834::0.0841) (0.0343::0.0343)))
    (COND A1 == 1'b0 && A2 == 1'b0
     (IOPATH B1 Y (0.0674::0.0681) (0.0340::0.0340)))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _066_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0469::0.0596) (0.0379::0.0456))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _067_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0594::0.0594) (0.0619::0.0619))
    (IOPATH B Y (0.0708::0.0708) (0.0723::0.0723))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _068_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0970::0.0977) (0.0876::0.0902))
    (IOPATH B Y (0.0968::0.0970) (0.0894::0.0922))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _069_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0715::0.0724) (0.0412::0.0426))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _070_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0718::0.0751) (0.0758::0.0759))
    (IOPATH B Y (0.0845::0.0852) (0.0871::0.0873))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _071_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1242::0.1249) (0.1158::0.1185))
    (IOPATH B Y (0.1342::0.1343) (0.1243::0.1270))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _072_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0877::0.0879) (0.0478::0.0494))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _073_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0861::0.0861) (0.0891::0.0891))
    (IOPATH B Y (0.0974::0.0974) (0.0993::0.0993))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _074_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1062::0.1066) (0.0940::0.0968))
    (IOPATH B Y (0.1138::0.1139) (0.0996::0.1021))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _075_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0721::0.0736) (0.0416::0.0428))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _076_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1127::0.1130) (0.0987::0.1017))
    (IOPATH B Y (0.0847::0.0853) (0.0872::0.0874))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_a21oi_1")
  (INSTANCE _077_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1205::0.1207) (0.0752::0.0780))
    (IOPATH A2 Y (0.1265::0.1266) (0.0681::0.0704))
    (IOPATH B1 Y (0.0852::0.0859) (0.0299::0.0299))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 Y (0.0852::0.0859) (0.0299::0.0299)))
    (COND A1 == 1'b0 && A2 == 1'b1
     (IOPATH B1 Y (0.0690::0.0698) (0.0296::0.0297)))
    (COND A1 == 1'b0 && A2 == 1'b0
     (IOPATH B1 Y (0.0575::0.0583) (0.0293::0.0294)))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _078_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0906::0.0909) (0.0778::0.0804))
    (IOPATH B Y (0.0918::0.0951) (0.0817::0.0830))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _079_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1060::0.1060) (0.0948::0.0948))
    (IOPATH B Y (0.1177::0.1177) (0.1034::0.1034))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _080_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0594::0.0594) (0.0619::0.0619))
    (IOPATH B Y (0.0708::0.0708) (0.0723::0.0723))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _081_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0970::0.0977) (0.0876::0.0902))
    (IOPATH B Y (0.0968::0.0970) (0.0894::0.0922))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _082_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0715::0.0724) (0.0412::0.0426))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _083_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0865::0.0890) (0.0809::0.0828))
    (IOPATH B Y (0.0845::0.0852) (0.0871::0.0873))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _084_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0544::0.0666) (0.0612::0.0713))
    (IOPATH B Y (0.0916::0.0926) (0.0803::0.0825))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _085_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0802::0.0802) (0.0710::0.0737))
    (IOPATH B Y (0.0815::0.0827) (0.0739::0.0769))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _086_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0617::0.0633) (0.0362::0.0382))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _087_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0816::0.0822) (0.0719::0.0743))
    (IOPATH B Y (0.0918::0.0919) (0.0805::0.0830))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _088_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0606::0.0613) (0.0628::0.0628))
    (IOPATH B Y (0.0923::0.0939) (0.0808::0.0828))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _089_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0802::0.0834) (0.0722::0.0737))
    (IOPATH B Y (0.0815::0.0827) (0.0739::0.0770))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _090_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0617::0.0633) (0.0362::0.0382))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _091_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0554::0.0680) (0.0659::0.0777))
    (IOPATH B Y (0.0916::0.0926) (0.0803::0.0825))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _092_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0801::0.0802) (0.0709::0.0737))
    (IOPATH B Y (0.0819::0.0844) (0.0739::0.0769))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _093_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0617::0.0633) (0.0362::0.0382))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _094_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0594::0.0594) (0.0619::0.0619))
    (IOPATH B Y (0.0921::0.0926) (0.0803::0.0828))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_nand3_1")
  (INSTANCE _095_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0703::0.0730) (0.0653::0.0667))
    (IOPATH B Y (0.0814::0.0827) (0.0739::0.0769))
    (IOPATH C Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _096_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0617::0.0620) (0.0358::0.0382))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _097_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2190::0.2191) (0.1494::0.1501))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _098_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2190::0.2191) (0.1494::0.1501))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _099_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2231::0.2257) (0.1646::0.1658))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _100_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2349::0.2349) (0.1841::0.1841))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _101_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2349::0.2349) (0.1841::0.1841))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _102_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2349::0.2349) (0.1841::0.1841))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _103_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2349::0.2349) (0.1841::0.1841))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _104_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.0000::0.0000))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _105_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2190::0.2191) (0.1493::0.1501))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_ebufn_1")
  (INSTANCE _106_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2190::0.2191) (0.1494::0.1501))
    (IOPATH TE_B Z (0.2185::0.2185) (0.1584::0.1584))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _107_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1899::0.1899) (0.1018::0.1018))
   )
  )
 )
 (CELL
  (CELLTYPE "ala_inv_1")
  (INSTANCE _108_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1899::0.1899) (0.1018::0.1018))
   )
  )
 )
)
