[[spec]]
name = "return_loss"
figure = "blocks.return_loss_db"
min = 10
unit = "dB"
about = "return loss"
