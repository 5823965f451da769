This is not a Liberty library.
values("1, 2");
